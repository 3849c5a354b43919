# Layout: coupling and ramp wiring behind the extracted ripple

## Seen

On nominal devices at tt, the extracted buffer gave far more ripple than its schematic. The whole IP rotating gave 3.41 mV (rotate, extracted, from the runs in Rotate testbench: run time) against 0.79 mV (rotate, schematic). The buffer alone gave 3.78 mV against 0.66 mV (buffer_rotate, rota_buffer.toml), and one hand-over gave a spike of 1.93 mV against 0.41 mV (handover). In buffer_rotate the largest excursions were +2.01 mV at the hand-over from pair 0 to pair 1 and -1.71 mV at the hand-over from pair 2 to pair 3, while the schematic moves by +0.24 and -0.41 mV at every hand-over.

## How it was measured

Each test ran the saved deck of a handover or buffer_rotate run at tt on nominal devices again with ngspice, on a scratch copy of the extracted netlist in which some wiring capacitors were changed. A coupling capacitor was either grounded (replaced by one capacitor of the same value from each of its nets to VSS, which keeps the load and removes the coupling) or removed. These copies were never part of the project. The nets were sorted into driver nets (every driver node, the switch lines and the ramps), pair nodes (common source, tail and drains), pair gates, the first stage (DA, DB and the Miller node), and the inputs and bias lines (FB, INP, VREST, VBP, IB and OUT).

| Netlist | Capacitors changed | Testbench | Figure |
| --- | --- | --- | --- |
| First cut | none | handover | spike_mv 1.93 |
| First cut | analog to driver coupling grounded (90 fF) | handover | spike_mv 1.07 |
| First cut | analog to analog coupling grounded (483 fF) | handover | spike_mv 1.04 |
| First cut | both of the above | handover | spike_mv 0.66 |
| First cut | wiring from analog nets to the supplies removed (312 fF) | handover | spike_mv 1.95 |
| First cut | none | buffer_rotate | ripple_mv 3.78 |
| First cut | all coupling to DA, DB and the Miller node grounded | buffer_rotate | ripple_mv 2.42 |
| First cut | analog to analog coupling grounded | buffer_rotate | ripple_mv 2.04 |
| Variant 1 | none | buffer_rotate | ripple_mv 2.13 |
| Variant 1 | every wiring capacitor removed | buffer_rotate | ripple_mv 0.55 |
| Variant 1 | wiring of every driver net removed | buffer_rotate | ripple_mv 1.32 |
| Variant 1 | wiring of gl0 to gl3 removed | buffer_rotate | ripple_mv 1.95 |
| Variant 1 | wiring of gd0 to gd3 removed | buffer_rotate | ripple_mv 3.57 |
| Variant 1 | gl0 to gl3 and gd0 to gd3 padded to the heaviest (49.3 fF) | buffer_rotate | ripple_mv 1.57 |
| Variant 1 | ramps and switch lines padded, each to the heaviest of its kind | buffer_rotate | ripple_mv 1.58 |
| Variant 2 | gl0 to gl3 and gd0 to gd3 padded to the heaviest (26.6 fF) | buffer_rotate | ripple_mv 0.96 |

## Cause

Two things added to the ripple, in about equal parts.

The first was coupling. The spines of drivers 0 and 2 ran through the input array between the spines of the pairs, DA, DB, FB and VREST, at a pitch of 0.7 um, and every net of a channel shared the same tracks. The largest pieces were 9.4 fF from DA to the gate A of pair 1, 8.8 fF from DB to the drain A of pair 3, 8.7 fF from VREST to the source of pair 1, 6.9 fF from FB to the source of pair 1, 5.6 fF from DA to gl0 and 4.8 fF from gin0 to the gate A of pair 0. Charge that reaches DB or DA goes straight onto the Miller capacitor, and charge on a gate of the active pair is an input step. The wiring to the supplies did not matter.

The second was the wiring of the ramps. During the crossfade the rising load ramp of the outgoing pair (gl) and the rising dump ramp of the incoming pair (gd) must move at the same rate, because their sum sets the current into the shared load. Both rise at a quarter of the bias current into a ramp capacitor of about 70 fF, and the schematic balances the two. The first cut added 44 to 49 fF of wiring to gl0 to gl3, because the load ramp sat 50 um from the sense inverter on its output, but only 23 to 40 fF to gd0 to gd3. Pairs 1 and 3 carried 11 to 26 fF more on gd and on their switch lines than pairs 0 and 2, because their switches sat on the right half of a shared row while every driver row had its outputs on the left. Removing the gl wiring lowered the positive excursions and removing the gd wiring raised them, and padding all eight ramps to the same total took most of the rest away. Unequal wiring of gin, grest, tailn, tailp and csrest made no difference once the ramps were equal.

## Changes

All three variants keep the circuit and every size. Each passed the kit's DRC and LVS, and the extracted ramp wiring is given from signoff's extraction.

| Variant | Change to layout/rota_buffer.py | Ramp wiring | Area |
| --- | --- | --- | --- |
| First cut | | gl 44 to 49 fF, gd 23 to 40 fF | 61,354 um2 |
| 1 | Net classes. Tracks packed class by class with a VSS track between classes, and 3 um between spines of different classes | gl 39 to 49 fF, gd 23 to 42 fF | 66,277 um2 |
| 2 | Variant 1 with each pair a class of its own, each pair's switches in a row beside its driver (drivers 1 and 0 below the array, 2 and 3 above), and the load ramp beside the sense inverter | gl 25 to 27 fF, gd 19 to 22 fF | 74,684 um2 |
| 3 | Variant 2 with each NAND beside its ramp | gl 25 to 27 fF, gd 22 to 25 fF | 74,684 um2 |

Variant 2 also took the coupling from DA or DB to the nodes of any one pair down to 0.8 to 2.7 fF (up to 11 fF in the first cut), most of it inside the load switches. The coupling between the nodes of different pairs fell to 30 fF in all, from 53 fF in the first cut and 100 fF in variant 1, where the nodes of all four pairs still shared their tracks.

## Results on nominal devices

Every figure below is from `signoff sim` with the extracted buffer, except the schematic lines, which used `--schematic`, and the rotate figure of the first cut, which comes from the runs in Rotate testbench: run time.

| Layout | Testbench | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| Schematic | rotate, ripple_mv | 0.79 | | |
| Schematic | buffer_rotate, ripple_mv | 0.66 | | |
| Schematic | handover, spike_mv | 0.41 | | |
| First cut | rotate, ripple_mv | 3.41 | | |
| First cut | buffer_rotate, ripple_mv | 3.78 | 4.37 | 3.76 |
| First cut | handover, spike_mv | 1.93 | 2.40 | 2.15 |
| First cut | buffer_step, overshoot_pct | 6.46 | 6.05 | 7.61 |
| 1 | rotate, ripple_mv | 2.12 | | |
| 1 | buffer_rotate, ripple_mv | 2.13 | | |
| 1 | handover, spike_mv | 1.03 | | |
| 2 | rotate, ripple_mv | 1.25 | | |
| 2 | buffer_rotate, ripple_mv | 1.23 | 1.45 | 1.75 |
| 2 | handover, spike_mv | 0.43 | 0.60 | 0.72 |
| 2 | buffer_step, overshoot_pct | 6.80 | 6.92 | 7.66 |
| 3 | rotate, ripple_mv | 1.05 | | |
| 3 | buffer_rotate, ripple_mv | 0.97 | 1.35 | 1.35 |
| 3 | handover, spike_mv | 0.39 | 0.60 | 0.63 |
| 3 | buffer_step, overshoot_pct | 6.80 | 6.92 | 7.65 |

The handover_tail row runs on the schematic only and did not change (tail_step_pct 5.68, 9.52 and 7.58 at tt, slow_cold and fast_hot). Variant 3 passes `signoff run signoff/rota_buffer.toml` (DRC, LVS, buffer_ripple and the layout fault) and layout/rules.py.

## Results with mismatch

The rotate testbench was run over the 16 mismatch samples at slow_cold with variants 2 and 3 (`signoff sim signoff/rota.toml rotate --corner slow_cold --samples 16 -j 3`, extracted buffer, rest schematic).

| Sample | Variant 2, ripple_mv | Variant 3, ripple_mv |
| --- | --- | --- |
| 1 | 4.86 | 3.95 |
| 2 | 4.87 | 4.22 |
| 3 | 3.41 | 5.10 |
| 4 | 5.69 | 3.23 |
| 5 | 6.35 | 2.71 |
| 6 | 9.44 | 3.72 |
| 7 | 3.90 | 9.36 |
| 8 | 3.82 | 7.69 |
| 9 | 3.52 | 3.32 |
| 10 | 6.58 | 10.73 |
| 11 | 3.82 | 6.42 |
| 12 | 8.23 | 5.50 |
| 13 | 11.16 | 7.85 |
| 14 | 7.74 | 4.28 |
| 15 | 4.15 | 8.07 |
| 16 | 5.97 | 6.55 |

The row is still missed, in 6 samples with variant 2 and 7 with variant 3, against 2 of 16 at slow_cold with the first cut.

These figures cannot be compared sample by sample with those of another layout. The kit draws the mismatch of each transistor in the order in which the devices stand in the netlist, and Magic writes the devices of each layout in another order. A sample number therefore gives every device a new draw whenever the layout changes. To compare two layouts on equal draws, you sort the device lines of both extracted netlists into one order (by nets and size) in scratch copies and run the same samples again. Done for the first cut and variant 3 at slow_cold with the seeds of the runs above, this gave the following.

| Netlist, sorted | Samples | Least | Mean | Greatest | Above 6 mV |
| --- | --- | --- | --- | --- | --- |
| First cut | 16 | 3.86 | 6.05 | 9.05 | 7 |
| Variant 2 | 15 | 1.83 | 4.93 | 9.12 | 3 |
| Variant 3 | 16 | 1.88 | 4.78 | 9.22 | 2 |

The sample missing for variant 2 (sample 6) stopped at 6.85 us, where ngspice ended its transient without a message. Variant 3 lowered the ripple in 15 of the 16 samples, by 1.3 mV on average. The two samples that stay above 6 mV (9.22 and 8.34 mV, samples 4 and 8 of the sorted order) were as high with the first cut (9.05 and 8.77 mV), so the threshold mismatch of the drain switches in mid-crossfade still sets the worst samples (see Buffer: drain switch mismatch in mid-crossfade). That cause is in the circuit, which this change leaves as it is.

## Status

Variant 3 is now the drawn buffer, together with the smaller split error of the drain switches and the earlier phase 2 of Buffer: drain switch mismatch in mid-crossfade. With those changes the cell measures 69,113 um2, and the ramps carry 23.9 to 25.5 fF (gl) and 21.3 to 24.4 fF (gd) of wiring. The results of the whole IP with it are in that note.

