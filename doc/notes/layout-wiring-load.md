# Layout: wiring load of the first floorplan

## Seen

The first DRC- and LVS-clean cut was 255 um by 412 um, and its extraction held 6.1 pF of wiring capacitance. The load ramp of driver 0 (gl0) carried 188 fF of wiring against a ramp capacitor of about 70 fF, and the first node of each delay step carried 90 to 117 fF against 75 to 150 fF. The hand-over timing would have moved far from the schematic.

## Cause

Every net that left its row had a Metal4 spine in one region at the left edge of the cell, so its tracks ran across the whole row. Every net had a track of its own in each channel, so the channels were taller than the rows. A driver was split over two rows, and its capacitors sat in rows of their own.

## Fix

Each spine is placed where it adds the least track, clear of other spines and of the capacitor straps. Nets whose extents do not meet share a track. Each driver fills one row with every capacitor beside its stage, drawn in reverse so that its output stages sit above the pairs. The cell is now 279.7 um by 219.3 um (61,354 um2, signoff lvs), with 3.2 pF of wiring in total, 48.6 fF on gl0 and 20 to 25 fF on the first nodes of the delay steps (signoff pex, extracted layout).
