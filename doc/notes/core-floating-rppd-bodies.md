# Core: floating resistor bodies slow every time step

## What was seen

Once the core's operating point converged on its extraction, 2 us of the rotate bench at tt took 83.6 s, against 4.5 s with the core's schematic. The number of time points rose from 407 to 683, and each Newton iteration took ten times longer (36 ms against 3.6 ms).

## Cause

Magic writes the body of every rppd unit as a net of its own that only capacitors reach, and signoff ties each one down with 1e15 ohm to ground (Rfloat). The core has 253 of them, one for each unit and end dummy. Their coupling capacitors join most of the chain nodes, VREF, VA and VB into one dense block, and the sparse factorisation fills in. Removing every coupling capacitor of the core brought the 2 us to 10.3 s. Removing only those between two unnamed nets left 22 s, because the floating bodies still joined the named nets.

## Fix

layout/simulation_netlist.py merges each floating body into VSS. Its capacitors then load each neighbour as before, to ground instead of to a node that only capacitors hold. The whole 13 us of the rotate bench at tt took 34.6 s, against 82.5 s with the core's schematic (one run each with R4 of 14 units, on a machine shared with other runs). The psrr bench at slow_cold gave 42.727 dB both on Magic's netlist, with only the dummy HBTs left out, and on the merged one, and 44.327 against 44.326 dB at tt (R4 of 14 units, before the change in Core: supply rejection through R4).
