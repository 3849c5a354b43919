# Layout: Via2 endcap on narrow tracks

## Seen

After the tracks were narrowed from 0.3 um to 0.2 um, DRC reported 426 M3.c1 and 137 V3.c1 errors at the ends of the tracks.

## Cause

A track ended 0.1 um past the centre of its outer via. With a 0.19 um via that leaves 0.005 um of Metal3 at the end, while a via at a line end needs an endcap of 0.05 um.

## Fix

A track ends 0.15 um past its outer vias, which leaves 0.055 um.
