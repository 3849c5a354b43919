# Buffer: drain switch mismatch in mid-crossfade

## Seen

With mismatch, the rotate testbench at slow_cold gave a ripple of 9.97 mV in sample 15 (seed 15, schematic). In that sample the settled levels of the four pairs lie within 1.2 mV (600.8 to 602.0 mV), but the hand-over at 10.5 us and 14.5 us moves the output by +7.2 mV about 157 ns after the clock edge, in every rotation. The other hand-overs move it by 1.6 to 2.7 mV.

## Cause

Between d1 and d3 both the outgoing and the incoming pair have their load and dump switches on together, so each pair drain splits its current between the shared load and the dump. That state lasts about 90 ns at slow_cold. A threshold step between the A and B sides of a pair (load A against dump A, load B against dump B) then becomes a differential current into the mirror, which the loop sees as an input offset for that time. The kit's PMOS threshold sigma is 2.2 mV for 1 um2, so the four 4 um by 0.25 um switches of a pair give about 4.4 mV sigma against a split that changes by a factor of e for about 26 mV at -40 C.

The cause was confirmed on sample 15 at slow_cold with all 16 drain switches made 16 um by 1 um and nothing else changed. The kit scales the threshold draw with the area only, so every other device keeps its draw, and the settled levels stayed within 0.06 mV of the first run. The ripple fell from 9.97 mV to 2.86 mV, and the largest hand-over excursion from 7.2 mV to 1.7 mV.

| Drain switches | Testbench, corner | Samples | Figure |
| --- | --- | --- | --- |
| 4 um by 0.25 um, as drawn | rotate, slow_cold | sample 15 | ripple_mv 9.97 |
| 16 um by 1 um, one finger | rotate, slow_cold | sample 15 | ripple_mv 2.86 |
| 16 um by 1 um, two fingers | handover, tt, slow_cold, fast_hot | nominal | spike_mv 3.20, 0.98, 4.60, tail_step_pct 71.1, 38.5, 75.5 |
| 8 um by 2 um | handover, tt | nominal | spike_mv 2.34, tail_step_pct 53.4 |
| 8 um by 1 um | handover, tt | nominal | spike_mv 1.10, tail_step_pct 30.8 |
| 4 um by 0.25 um, as drawn | handover, tt | nominal | spike_mv 0.40, tail_step_pct 5.7 |

## Status

The larger switches are not taken into the netlist. They slow the ramps of GLN and GDN by about a factor of two (the falling ramp takes 70 ns instead of 38 ns at slow_cold, the rising one 334 ns instead of 169 ns), and in mid-crossfade the shared load receives about a quarter less than one tail at tt, so the handover tail row fails at every corner. The likely reason is the lower threshold of the longer switches, which brings the pair drain down towards DA, so that the load switch leaves saturation while the dump switch, whose drain is at VSS, does not. A fix must keep the area near 16 um2 and restore the source level of the switches (a lower W/L at 1 um or more), with ramp currents scaled to the new gate load. Each candidate must then hold handover_tail at the three corners before the rotate runs over 16 samples are repeated.
