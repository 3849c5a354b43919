# Layout: the start-up's resistor bodies hold most of its capacitance

## What was seen

The simulation netlist of the drawn start-up, written like the core's with the floating resistor bodies merged into VSS, was refused by signoff: it held 506.7 fF of wiring, under half of the 1088 fF that Magic finds.

## Cause

The start-up has 52 rppd units of 0.5 um by about 93 um, and Magic writes the body of each as a floating net with its capacitance to the substrate (641 fF in all, 541 fF of it to VSS). Merged into VSS, that capacitance drops out. The kit's rppd model carries its own body capacitance (about 9 fF a unit against Magic's 10.4 fF).

## Fix

layout/simulation_netlist.py takes --keep-floating, which leaves the bodies as Magic wrote them, and the start-up's netlist is made with it. The bodies cost no time there: the startup bench took 8 min 50 s on the extracted start-up against 9 min 14 s on its schematic (three corners, two at a time). The core keeps the merge, because its bodies joined VREF, VA and VB into one dense block (design note Core: floating resistor bodies slow every time step).
