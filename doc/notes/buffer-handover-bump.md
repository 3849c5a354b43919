# Buffer: hand-over bump and offset steps in the ripple

## Seen

On the extracted buffer with the bare mirror load, the worst ripple over 16 draws at each of three corners was 6.51 mV (rotate, slow_cold, draw 8). The four pair levels spread over 2.75 mV, and every hand-over bumped the output up to 2.86 mV past the highest level, 140 to 210 ns after the clock edge. Each attempt below was judged by the same rotate testbench (16 draws at each of tt, slow_cold and fast_hot, buffer extracted, the rest schematic) or, where it was not built, by the handover_tail testbench (schematic, nominal devices).

## Cause

Two parts add up. The offset steps between the pairs are the pairs' own threshold mismatch, 0.40 mV sigma at the input for 60 um2 devices, so the four levels of one draw spread over about 2 sigma at VOUT on average and over 3.5 sigma in the worst of 16 draws. The bump comes from mid-crossfade, where both pairs split their current between the load and the dump and the threshold step between the drain switches of the A and B sides acts as an input offset, as the design note Buffer: drain switch mismatch in mid-crossfade records. At fast_hot a systematic part adds to it. With nominal devices the hand-over swings the output by +1.24 mV 70 ns after the clock edge and by -1.21 mV 210 ns after it, 2.67 mV in all (rotate, fast_hot, nominal devices, buffer extracted). On the schematic the same swing is 2.00 mV with 60 um2 pairs and 2.21 mV with 80 um2 pairs.

## Attempts

| Attempt | Ripple, worst of 16 draws, tt, slow_cold, fast_hot | Hand-over tail, worst | Result |
| --- | --- | --- | --- |
| Bare mirror load, 60 um2 pairs (before) | 5.64, 6.51, 5.84 mV | 9.66% | Missed at slow_cold |
| Drain switches 2.75 um by 0.825 um, 3 um by 0.9 um and 5 um by 1.5 um at the same W/L, load over 30 k | not built | 11.44%, 13.66% and 37.87% at fast_hot | The larger gate couples the ramps into the pair drains and breaks the hand-over tail |
| Slower dump ramp fall (starve device 2 um by 4 um), switches 2.5 um by 0.75 um and 3 um by 0.9 um | not built | 17% to 58% and 22% to 71% | Both pairs split their current for longer |
| Faster load ramp rise (starve device 2 um by 4 um) | not built | 11.79% at fast_hot | Breaks the hand-over tail |
| Load 15 um by 1.25 um over 30 k, 60 um2 pairs | not run, 5.04, 6.28 mV | 9.41% | DA rose by 0.1 V and the load switches left saturation in mid-crossfade, as the design note Buffer: load switches lose saturation over a degenerated load records |
| Load 36 um by 1.25 um over 15 k, 60 um2 pairs | not built | 9.58% | Kept as the base of the next attempt |
| Load 36 um by 1.25 um over 15 k, 80 um2 pairs, Miller capacitor 32 um by 32 um | 4.81, 4.58, 5.54 mV | 9.71% | Met against 6 mV, above 4.5 mV at tt and fast_hot |
| The same with the Miller capacitor 44 um by 44 um, as now | 3.20, 3.31, 3.96 mV | 9.70% | Met, within 4.5 mV at every corner |

## Fix

The design keeps the wide load over 15 k, 80 um2 pairs and a Miller capacitor of 44 um by 44 um. The systematic swing at fast_hot fell with the capacitor, from 2.67 mV at 32 um to 2.28, 1.95 and 1.69 mV at 36, 40 and 44 um (rotate, fast_hot, nominal devices, buffer extracted), because the slower loop takes less of the hand-over's current glitch to the output. The same change took the overshoot of the extracted buffer with two pairs on from 23.4% to 3.9% at slow_cold. Over the 16 draws at each of three corners the worst ripple is 3.96 mV (fast_hot, draw 14), the level spread is at most 2.90 mV (fast_hot, draw 2), and the hand-overs reach at most 1.13 mV above the highest level (fast_hot, draw 9) and 1.54 mV below the lowest (slow_cold, draw 12). These figures come from the CI run that the README names.
