# Buffer: drain switch mismatch in mid-crossfade

## Seen

With mismatch, the rotate testbench at slow_cold gave a ripple of 9.97 mV in sample 15 (seed 15, schematic). In that sample the settled levels of the four pairs lie within 1.2 mV (600.8 to 602.0 mV), but the hand-over at 10.5 us and 14.5 us moves the output by +7.2 mV about 157 ns after the clock edge, in every rotation. The other hand-overs move it by 1.6 to 2.7 mV.

## Cause

Between d1 and d3 both the outgoing and the incoming pair have their load and dump switches on together, so each pair drain splits its current between the shared load and the dump. That state lasts about 90 ns at slow_cold. A threshold step between the A and B sides of a pair (load A against dump A, load B against dump B) then becomes a differential current into the mirror, which the loop sees as an input offset for that time. The kit's PMOS threshold sigma is 2.2 mV for 1 um2, so the four 4 um by 0.25 um switches of a pair give about 4.4 mV sigma against a split that changes by a factor of e for about 26 mV at -40 C.

The cause was confirmed on sample 15 at slow_cold with all 16 drain switches made 16 um by 1 um and nothing else changed. The kit scales the threshold draw with the area only, so every other device keeps its draw, and the settled levels stayed within 0.06 mV of the first run. The ripple fell from 9.97 mV to 2.86 mV, and the largest hand-over excursion from 7.2 mV to 1.7 mV.

| Drain switches | Testbench, corner | Samples | Figure |
| --- | --- | --- | --- |
| 4 um by 0.25 um, as drawn then | rotate, slow_cold | sample 15 | ripple_mv 9.97 |
| 16 um by 1 um, one finger | rotate, slow_cold | sample 15 | ripple_mv 2.86 |
| 16 um by 1 um, two fingers | handover, tt, slow_cold, fast_hot | nominal | spike_mv 3.20, 0.98, 4.60, tail_step_pct 71.1, 38.5, 75.5 |
| 8 um by 2 um | handover, tt | nominal | spike_mv 2.34, tail_step_pct 53.4 |
| 8 um by 1 um | handover, tt | nominal | spike_mv 1.10, tail_step_pct 30.8 |
| 4 um by 0.25 um, as drawn then | handover, tt | nominal | spike_mv 0.40, tail_step_pct 5.7 |

Large switches failed for two reasons. With 4 um by 1 um switches at fast_hot, the current into the shared load fell by 16% while the phase 1 ramps were still above 1 V, before any switch conducted. The likely reason is that each switch's bulk is its source, the pair drain, so an off switch whose gate sits above its bulk couples into the pair drain through its whole gate area, and the falling ramp of the outgoing pair's dump switch draws that charge out of the shared load. A long switch also has a lower threshold at slow_cold, which brings the pair drain down towards DA.

## Fix

The split error of a switch pair is its gm/ID times the threshold step, and the threshold step falls with the root of the gate area. At a fixed W/L, which fixes the pair drain level, the error therefore falls with L. The gm/ID tables give the following at 1.5 uA a switch, the mid-crossfade current, with the figure of merit gm/ID over the root of the area in um2.

| Switch | Vsg at 3 uA, slow_cold | Vsg at 3 uA, fast_hot | gm/ID at 1.5 uA, slow_cold | Figure of merit, slow_cold |
| --- | --- | --- | --- | --- |
| 4 um by 0.25 um | 0.509 V | 0.334 V | 26.6 | 26.6 |
| 4 um by 0.5 um | 0.516 V | 0.359 V | 22.9 | 16.2 |
| 2 um by 1 um | 0.601 V | 0.474 V | 14.2 | 10.1 |
| 4 um by 1 um | 0.544 V | 0.401 V | 18.6 | 9.3 |
| 4 um by 2 um | 0.593 V | 0.466 V | 14.4 | 5.1 |

The limit is the headroom of the input pair at fast_hot. Its common source sits at 0.54 V there, and the pair drain is the Vsg of the on switch above VSS, so the pair leaves saturation once that Vsg passes about 0.43 V. The gate area is limited by the coupling into the load. Each candidate ran one hand-over in the handover_tail testbench (schematic, nominal devices) at the three corners.

| Switch | Phase 2 delay capacitor | spike_mv, slow_cold, tt, fast_hot | tail_step_pct, slow_cold, tt, fast_hot | Pair drain against its source, fast_hot |
| --- | --- | --- | --- | --- |
| 4 um by 0.25 um, before | 9.9 um | 0.43, 0.41, 0.59 | 9.52, 5.68, 7.58 | 0.343 against 0.542 V |
| 2 um by 1 um | 9.9 um | 0.64, 0.66, 2.25 | 5.41, 6.21, 8.00 | 0.480 against 0.548 V |
| 4 um by 1 um | 9.9 um | 0.55, 0.54, 1.03 | 9.74, 15.70, 16.49 | 0.412 against 0.543 V |
| 3 um by 1 um | 9.9 um | 0.58, 0.57, 0.88 | 7.69, 10.91, 12.82 | 0.438 against 0.544 V |
| 2.5 um by 1 um | 9.9 um | 0.60, 0.60, 1.15 | 6.58, 8.44, 10.53 | 0.456 against 0.545 V |
| 2 um by 0.75 um | 9.9 um | 0.58, 0.56, 0.97 | 5.49, 5.42, 7.43 | 0.452 against 0.545 V |
| 2.5 um by 0.75 um | 9.9 um | 0.56, 0.53, 0.70 | 5.53, 6.72, 9.55 | 0.431 against 0.545 V |
| 2.5 um by 0.75 um, as now | 7.5 um | 0.46, 0.41, 0.61 | 5.53, 7.22, 9.66 | 0.431 against 0.544 V |

With 2 um by 0.75 um the pair ran at 0.09 V of drain-source voltage at fast_hot, and the noise testbench gave 81.0 uV there (schematic), against 71.1 uV with the switches before. 2.5 um by 0.75 um gave 74.6 uV, 3 um by 0.75 um 72.8 uV and 4 um by 0.75 um 71.7 uV.

The switches are now 2.5 um by 0.75 um. That halves the split error at every corner (figure of merit about 12 at slow_cold against 26.6), keeps the pair saturated at fast_hot, and keeps the hand-over tail below 10%. Phase 2 also starts earlier (phase 2 delay capacitor 7.5 um instead of 9.9 um), as soon as the phase 1 ramps have settled. The time in which both pairs split their drains, weighted by how evenly they split and estimated from the gate voltages of the handover_tail runs, fell from 57 to 25 ns at slow_cold, from 40 to 17 ns at tt and from 34 to 13 ns at fast_hot. An earlier start raised the hand-over tail at fast_hot (tail_step_pct 11.2 with a 7 um capacitor and 2 um by 1 um switches).

## Results with mismatch

The buffer alone rotating (buffer_rotate, `signoff sim signoff/rota_buffer.toml buffer_rotate --samples 16 --schematic`) gave the following on the schematic, on equal draws, because only the switch sizes changed. Runs that ngspice stopped with "timestep too small" at node inp are left out, two of the first run below and one of the last. The phase 2 delay was still 9.9 um in these runs.

| Drain switches | Corner | Runs | Least | Mean | Greatest | Above 6 mV |
| --- | --- | --- | --- | --- | --- | --- |
| 4 um by 0.25 um | slow_cold | 14 | 2.05 | 4.31 | 7.02 | 3 |
| 2 um by 0.75 um | slow_cold | 16 | 1.84 | 2.97 | 4.58 | 0 |
| 4 um by 0.25 um | fast_hot | 16 | 2.52 | 3.99 | 6.50 | 1 |
| 2 um by 0.75 um | fast_hot | 15 | 2.55 | 3.68 | 5.51 | 0 |

The whole IP rotating, with the extracted buffer, in `signoff run signoff/rota.toml` over 16 samples at each corner, gave the following. Every layout change redraws the samples, because the kit draws the mismatch in netlist order, so the rows are not equal draws.

| Drain switches, phase 2 delay, layout | tt | slow_cold | fast_hot | Runs above 6 mV |
| --- | --- | --- | --- | --- |
| 4 um by 0.25 um, 9.9 um, first cut | 6.15 | 6.82 | 6.45 | 4 |
| 2 um by 0.75 um, 9.9 um, shielded | 4.63 | 5.17 | 5.82 | 0 |
| 2.5 um by 0.75 um, 9.9 um, shielded | 6.21 | 6.45 | 6.39 | 3 |
| 2.5 um by 0.75 um, 7.5 um, shielded, kept then | 5.64 | 6.51 | 5.84 | 1 |

The rotate testbench on the schematic was also tried at slow_cold over 16 samples (`--schematic`), as a first look at the switches of 2 um by 1 um. ngspice stopped 3 of the 16 runs of each with "timestep too small" (at the start-up's npn13G2 devices, a standard-cell output or EN0), both with the switches before and with the new ones, so those runs were not used. No run on the extracted buffer stopped this way.

The three samples above 6 mV with the 9.9 um delay were all sample 13. Run again from their run folders with the delay capacitors of the extracted netlist set to 7.5 um, they gave 5.21, 5.63 and 5.32 mV at tt, slow_cold and fast_hot.

## Status

The ripple row is still missed, in one run of the 16 draws at each of three corners (6.51 mV at slow_cold, draw 8). That sample settles on four levels 2.7 mV apart at tt, within the 3.5 mV budget for pair offsets, and the hand-over into pair 0 still overshoots the outgoing level by 2.5 to 2.9 mV. A phase 2 delay capacitor of 7 um would shorten the split further, but it gave tail_step_pct 10.02 at fast_hot, and larger switches raise the hand-over tail at tt and fast_hot, as the table above shows. Both are held by the hand-over tail at fast_hot, which is at 9.55% already with the 9.9 um delay. The next step is to find what sets that figure, of which the coupling of the ramps into the pair drains is the likely part, and remove it.

