# Buffer: step overshoot of the extracted buffer with two pairs on

## Seen

With the degenerated mirror load and the Miller capacitor of 32 um by 32 um, the buffer_step bench gave 15.5, 23.4 and 20.9% of overshoot at tt, slow_cold and fast_hot on the extracted buffer, against the own row's 20%. Each figure came from the second step, with two pairs on. The schematic had given 12.9, 14.7 and 9.8%, and buffer_loop 72.3 to 74.1 deg of phase margin (schematic, one pair or mid-crossfade).

## Cause

Two pairs on the shared load double the first stage's gm and so the loop's crossover. The mirror pole at DA sits near 21 MHz at slow_cold: the two load gates (about 100 fF each) and 82 fF of extracted wiring on DA, against the degenerated diode's impedance of 1/gm + R, about 25 k. With the crossover doubled the pole and its doublet took most of the margin, and the extracted wiring on DA added what the schematic lacked.

## Fix

The Miller capacitor is 44 um by 44 um. The extracted buffer then overshoots by 3.9, 3.9 and 3.0% at tt, slow_cold and fast_hot, and buffer_loop gives 82.5 to 83.5 deg. Intermediate sizes, run on the extracted buffer at slow_cold, gave 13.4% at 36 um and 6.9% at 40 um. The larger capacitor also cut the hand-over's systematic swing at fast_hot, as the design note Buffer: hand-over bump and offset steps in the ripple records.
