# Core: shorted dummy HBTs stall the operating point

## What was seen

With the drawn core in rota.toml, no operating point of the whole IP converged. The rotate bench stopped with "The operating point could not be simulated successfully" after dynamic gmin stepping, true gmin stepping and source stepping had failed, and the tempco bench ran its transient fallback for more than 10 minutes at tt. The log also held "The temperature limiting function received NaN".

## Cause

Magic's extraction holds the 40 dummy units of the HBT ring, every terminal on VSS, and none of the schematic's selft=0, because selft is a model setting and not a drawn size. A deck of one diode-connected npn13G2 and one dummy needs gmin stepping to converge, with selft=0 as with selft=1, and with the dummy's collector on the supply or its base at -0.3 V as well. The same deck without the dummy converges in plain Newton. The kit's model cannot start Newton from a unit that carries no current. In the whole IP, gmin stepping then fails on the start-up's hysteresis, as it does without guidance. With the dummy lines deleted from the extraction and selft left at 1, the tempco bench found its operating point at tt. The thermal network with selft=1 still stalls at zero current and at cold, which is why the schematic sets selft=0 on every unit.

## Fix

Every bench simulates the core from build/layout/rota_core_sim.spice, which layout/simulation_netlist.py writes from Magic's extraction (`make layout`). It leaves out each HBT whose four terminals share one net and puts selft=0 on every other unit, as the schematic does. The dummies carry no current, and signoff's LVS drops them as well. The configurations name that netlist with the cell's extracted key, and signoff checks it against the schematic and against Magic's capacitance on every run.
