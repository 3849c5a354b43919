# psrr bench: operating point with the extracted buffer

## What was seen

With the buffer extracted, the psrr bench reaches its operating point by plain Newton at none of the five corners that were run for this record. At slow_cold, slow_cold_high and slow_best_passives it ends in the transient fallback of ngspice, and at fast_hot_low and fast_worst_passives in source stepping. At slow_cold its VOUT is 597.09 mV, while the tempco bench, which converges by plain Newton, gives 600.98 mV at the same corner and temperature.

## Cause

The buffer's netlist no longer carries a nodeset, and the psrr bench holds only the core's nets (see the design note Buffer: operating point without its own nodeset). The transient fallback stops after 10 us, before VREF has settled at slow_cold.

## Fix

None in the psrr bench, which belongs to the buffer's benches. The tempco bench shows the way: a nodeset on the buffer's extracted nets lets plain Newton converge. At fast_hot_low the psrr operating point (594.71 mV before the change of R4) equalled the tempco point at the same corner, so the supply rejection recorded there holds. At the slow corners the VOUT level that the bench prints is about 3.8 mV low, and the supply rejection there comes from that unsettled state.
