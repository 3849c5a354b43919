# Layout: wide strips tied at one end only

## Seen

The first DRC run of the drawn buffer reported one LU.a error at the PMOS load of the second stage (xamp.xmp2, 20 fingers in a strip about 52 um long).

## Cause

Every strip had its body tap on its left end only. The far end of a strip longer than 20 um was out of reach of its tie. The NMOS second stage (xamp.xm2, about 38 um long) broke LU.b in the same way, which the kit's deck as run by signoff does not report.

## Fix

A strip longer than 15 um gets a tap row along its lower edge, joined to its end tap on Metal1. The farthest N+ from a substrate tie is now 6.6 um (layout/rules.py on the drawn GDS). The layout fault tests/faults/nmos_tie_row.patch takes the row away from the NMOS strips, and the own rule script catches it while the kit's DRC passes.
