# Buffer: load switches lose saturation over a degenerated load

## Seen

A review of the first degenerated load (15 um by 1.25 um over 30 k, second stage 20 um by 1 um) found the load switches under their saturation voltage in mid-crossfade, by 17, 6 and 39 mV at tt, slow_cold and fast_hot (buffer alone, schematic, nominal devices, both pairs held half way through a hand-over). Their output conductance rose from about 0.5 uS to 2.0 to 2.9 uS, and the mid-crossfade output moved from the frozen level by up to 0.70 mV at fast_hot. On the extracted buffer the rotate bench then gave 6.28 mV of ripple at fast_hot (sample 5, 16 draws), where the hand-overs bumped 1.1 to 2.2 mV past the pair levels.

## Cause

The resistor dropped 0.09 V and the small load ran at a higher VGS, so DA rose by about 0.1 V (0.244 V against 0.148 V at fast_hot). The pair source sits at VREF plus the pair's VSG, so the pair and the load switch share a fixed stack above DA, and at fast_hot the stack had no 0.1 V to spare. A switch that leaves saturation splits its pair's current by its drain voltage as well as by its gate, so the levels of DA and DB enter the crossfade.

## Fix

Each side of the load is 36 um by 1.25 um over 15 k (45 mV), and the second stage is 72 um by 1 um. The wide load runs at gm/ID 23 to 36, so its VGS is low, and DA came back to within 12 mV of its level with the bare load (0.149 V at fast_hot). The switches have 85 to 93 mV over their saturation voltage frozen and 54 to 71 mV in mid-crossfade, as before the change. The smaller resistor divides the load's flicker by less, and the larger gate area makes up for it (static share 12.4% at fast_hot against 10.4%).
