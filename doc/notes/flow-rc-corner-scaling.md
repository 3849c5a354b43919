# Flow: RC scaling of the extracted wires

## Seen

The timing report extracts the routed wires once and writes one parasitics file for each corner, scaled 11% high for the slow corner and 11% low for the fast one. A first trial extracted again before each scaling. The slow file came out 1.11 times the nominal values as intended, but the fast file came out 0.80 times nominal instead of 0.89.

## Cause

adjust_rc scales the values in the database by the ratio of the new factor to the last one it applied. A fresh extraction resets the values but not the remembered factor, so the second call scaled by 0.89 / 1.11.

## Fix

The report extracts once and calls adjust_rc for each corner without extracting again. The files then came out at 1.11 and 0.89 times the nominal values, checked on the first three nets.

The scaling itself was dropped later, because no file of the PDK or of the flow's platform gives the factors. The report now reads one unscaled extraction at both corners, as the design note Flow: hold figure from a check on EN records.
