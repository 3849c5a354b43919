Design review
=============

The plan of rota was reviewed before design work by reading it against the
requirements and working concrete cases through it by hand. Cases R1 to R13
came from a first review and case S1 from a second one. Each finding
below gives the failing case, its severity, the fix now in the design and the
test or run that covers it. Coverage that comes with later work is marked as
such, because the first transistor cut is schematic only. A second review
read the first whole circuit (netlists and the waveforms of a clean-clone CI
run) and found V1 to V6, which follow the first table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At each hand-over 20 to 45 fC of channel charge moves through the
       incoming pair's gates. With only R3 and about 1 pF on VREF, VREF jumps
       by 12 to 40 mV and VOUT spikes by about 10 mV.
     - Serious
     - C_REF (kit MIM) on VREF, MIM capacitors across both divider
       resistors so that both gates of a pair see equal impedance, and the
       crossfade of R2. The ripple budget carries 1 mV of differential gate
       charge.
     - Rows ripple (rotate bench) and handover_spike (handover bench) at
       every corner.
   * - R2
     - A plain overlap doubles the current and gm into the shared load for
       the overlap, which moves VOUT by 3 to 10 mV and cuts the buffer's phase
       margin to about 27 degrees. A fixed 10 ns overlap is shorter than the
       time the incoming tail needs at the fast corner.
     - Serious
     - Complementary slope-limited steering of the outgoing and incoming
       tails over 30 to 50 ns, timed from the tail current.
     - Row handover_tail (tail_step_pct at most 10%), and the buffer_loop
       bench measured frozen and in mid-crossfade.
   * - R3
     - Released at a quarter of the nominal current, the core sits in its
       dead zone with both diodes off and the amplifier driven by its own
       offset. About half of the mismatch samples stay near VOUT = 150 mV, and
       an operating point can converge there while the noise and PSRR figures
       still pass.
     - Serious
     - The start-up also injects into VA and releases only above 80% of the
       nominal current. Every bench that starts from an operating point
       checks VREF, VA and the supply current and voids its figures
       otherwise.
     - Row startup at every corner and the operating-point check of the
       rotate, tempco, psrr, noise and loop benches. The make target
       startup-mismatch runs the frozen start-up over 16 mismatch samples at
       each corner on the extracted buffer. Every sample settled, the worst
       in 15.66 us (slow_cold, sample 7), and the largest supply current was
       163.0 uA (fast_hot, sample 7), as the characterisation document
       records.
   * - R4
     - With Q1 as one npn13G2 instance and Q2 as eight, the 10% area sigma of
       each instance gives a VBE difference of 3.3 mV sigma at 85 C, about
       31 mV at VOUT for the worst of 16 samples.
     - Serious
     - Q1 is 9 units and Q2 is 72 units, each a separate instance, to be
       drawn as a 9 x 9 common-centroid array.
     - Row vout with 16 samples at every corner.
   * - R5
     - Amplifier inputs tapped from the R2 strings put about 38 kOhm in series
       with each input at full gain to VOUT, so the core makes about 100 uV
       against a 55 uV share.
     - Serious
     - No taps. The amplifier compares VA and VB directly, each core branch
       carries about 10 uA to keep R1, R2 and R3 low, and C_REF limits the
       band of the core's white noise.
     - Row noise. The model bench prints the core's part of the output
       density at 1 kHz (core_1k_nv, 245 nV/rtHz at tt).
   * - R6
     - The VREF source sat at 0.78 V of drain-source voltage against 0.30 V
       for the Q1 and Q2 sources, so the VREF current followed the supply and
       temperature through the difference of output conductances.
     - Serious
     - R4 in series above R3 sets the VREF source's drain near VBE.
     - Rows psrr and tempco at every corner and supply. The make target
       crossings runs the VOUT line test at the slow cold corner, where VOUT
       moved by 0.55 mV between 1.08 and 1.32 V (psrr bench, extracted
       buffer). At the crossing fast_hot_low the PSRR first read 37.3 dB,
       because the VREF source's drain sat 0.1 V above the other branches
       when hot. A shorter R4 gives 41.5 dB there.
   * - R7
     - Without reset or clock a one-hot ring register can come up as 0000
       (no pair on) or 1111 (four times the GBW, about 14 degrees of margin).
     - Serious
     - A 2-bit Gray count with a one-hot decoder, so EN is one-hot in every
       state.
     - The logic bench (every count state gives one-hot EN) and the system
       bench case that powers up with no reset and no clock.
   * - R8
     - A reset released inside the recovery window leaves a mixed state, and
       a freeze after the registers, or one made with asynchronous loads,
       resumes from a stale count.
     - Serious
     - RST_N asserted asynchronously and released through a two-flop
       synchronizer. The freeze is a multiplexer in front of the decoder, and
       the count loads TEST_SEL on each clock while frozen. With the clock
       running, the first edge after the release moves on to the pair after
       the held one. With the clock stopped, EN returns to the last counted
       pair.
     - The logic bench (reset near a clock edge, freeze and release with the
       clock running and stopped) and the system bench.
   * - R9
     - With only a configuration of kind analog for the drawn buffer, the
       whole-IP ripple figure would never come from the extracted layout.
     - Serious
     - The drawn buffer gets its layout key in the main configuration, so
       that the rotate bench simulates its extracted netlist.
     - The main configuration lists the buffer's layout, so the rotate
       bench and every other bench of the whole IP simulate its extracted
       netlist, and the ripple row is judged on it. The buffer alone is
       signed off in its own configuration (DRC, LVS and the buffer_ripple
       row).
   * - R10
     - Above about 10 MHz three pairs conduct at once.
     - Minor
     - CLK_ROT is specified up to 2 MHz, where the crossfade takes under 10%
       of each pair's on-time.
     - The datasheet, and the flow bench, whose constraints time CLK_ROT
       at 2 MHz.
   * - R11
     - The npn13G2 card scales IS with Nx only, so the emitter length does not
       change VBE.
     - Minor
     - The current density is set by the number of units.
     - No test is needed.
   * - R12
     - The hand-over spike has the same sign at every turn-on and was
       counted at half its height in the output error.
     - Minor
     - The spike is carried whole (4 mV) and the core's share is 24 mV.
     - Row vout.
   * - R13
     - The startup bench rotates for about 58 us and needs about 5 minutes,
       not 60 s.
     - Minor
     - Its budget is 5 minutes.
     - The CI time recorded in the README.
   * - S1
     - At the slow cold corner a rested source node sits at 0.3 V and must
       reach about 0.8 V before its pair conducts, which takes about 50 fC.
       With the tails crossfaded over 40 ns the incoming tail delivers that
       only after 26 ns, when the outgoing tail is down to 35%, so the
       current into the shared load dips by about 65%.
     - Serious
     - The crossfade is made at the drains. The incoming tail is steered in
       at once with its gates still on VREST and its drains on the dump, so
       its source node charges without touching the shared load. The two
       pairs then trade the load through complementary ramps on saturated
       drain switches, whose split depends on their gate voltages alone.
     - Row handover_tail (total current into the shared load within 10%,
       averaged over 5 ns) and row handover_spike at every corner. The
       residual error is part of the ripple row.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Finding
     - Fix
     - Covered by
   * - V1
     - Ripple with mismatch missed its limit on the schematic (9.97 mV at
       slow_cold, sample 15). One hand-over in every rotation threw a spike
       beyond both the outgoing and the incoming level.
     - The cause was confirmed: in mid-crossfade both pairs split their
       current between load and dump, and the threshold mismatch of the
       small drain switches becomes an input offset for about 90 ns. The
       switches are now 2.5 um by 0.75 um, which halves the split error
       while the pair stays saturated at fast_hot, phase 2 starts earlier,
       and the layout shields the quiet nets and gives every ramp equal
       wiring. The worst draw fell from 6.82 mV (4 runs of the 16 draws at
       each of three corners above 6 mV) to 6.51 mV (1 run). Not fixed in
       full then, and fixed later as case T1 records.
     - Row ripple, judged on the extracted buffer over 16 samples at every
       corner, and row handover_tail, which bounds the switch size. The
       ripple row stays on the open list with its figures and attempts.
   * - V2
     - A temperature sweep of the core could reach a false DC state, and the
       tempco row was unmeasured at 1.32 V at tt and slow_cold.
     - The escape bench starts at tt and 1.32 V from the false state (VREF
       340.8 mV) and ends at 300.9 mV, so the circuit leaves it and only the
       solver could hold it. The tempco bench solves at 27 C by plain Newton,
       sweeps outward, and checks every sweep for a step in VREF.
     - Rows escape_start and escape, and row tempco at all nine points of
       process and supply (worst 33.44 ppm/C at slow_cold and 1.32 V in the
       characterisation run).
   * - V3
     - Operating points needed the transient fallback and a nodeset inside
       rota_buffer, which the extracted netlist drops.
     - The nodeset left the buffer's netlist. The whole IP is guided from
       rota_analog and each buffer bench from its own deck, on nets that
       survive extraction. The rotate bench starts with pair 0 on and turns
       the transient fallback off.
     - The design notes Buffer: operating point without its own nodeset and
       Temperature sweep with the extracted buffer give the method of every
       bench at every corner. The buffer benches still need gmin stepping at
       slow_cold, which is allowed. The core and buffer guesses are one
       file each, included by rota_analog and the benches that place the
       blocks, so the rotate and tempco benches also run on the schematic.
   * - V4
     - The handover and buffer_loop benches rebuilt the buffer from its
       inner blocks, so they would simulate the schematic after drawing.
     - The handover bench places the listed rota_buffer cell. The buffer's
       stability on the drawn cell is shown by the buffer_step bench, a
       step response of the whole buffer frozen and with two pairs on.
       buffer_loop and handover_tail break the cell open and say that they
       are schematic only.
     - Rows handover_spike and buffer_step_overshoot on the extracted cell,
       rows buffer_loop_pm and handover_tail on the schematic.
   * - V5
     - One rotate run took about 230 s of CPU, and CI about 30 minutes.
     - The rotate bench starts in the running state by plain Newton, runs
       13 us with a window of 5 to 13 us, and uses trtol 4 with a 20 ns
       largest step. The figures moved by at most 0.05 mV against the 16 us
       run over 16 samples at slow_cold. The startup, system and hand-over
       benches solve with KLU, and the startup bench records 40 us
       with trtol 4.
     - One rotate run takes about 90 s of CPU on the extracted buffer and
       67 to 89 s on the schematic, against 60 s. The README gives the time of the
       last CI run.
   * - V6
     - PSRR, tempco and noise had little margin, and a layout or a crossing
       could take them below their limits.
     - The shorter R4 raised PSRR at tt to 43.2 dB and at the worst crossing
       to 41.5 dB.
     - Rows psrr, tempco and noise on the extracted buffer at every corner,
       and the crossings in the characterisation document.

Review of the drawn buffer and the noise model
----------------------------------------------

A third review read the drawn buffer, the noise model and the logic against
the measured reference and the extracted runs, and found T1 to T10.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Finding
     - Fix
     - Covered by
   * - T1
     - The hand-over bump and the offset steps between pairs add up in the
       ripple (6.51 mV at slow_cold, draw 8, levels over 2.75 mV and a bump
       of up to 2.86 mV past them).
     - Larger drain switches at the same W/L, a slower dump ramp fall and a
       faster load ramp rise each broke the hand-over tail on the schematic.
       The degenerated mirror load and 80 um2 input devices took the worst
       ripple to 5.54 mV, of which 2.67 mV at fast_hot came with nominal
       devices. A Miller capacitor of 44 um by 44 um instead of 32 um cut
       that swing to 1.69 mV, and the worst ripple was 3.20, 3.31 and
       3.96 mV at tt, slow_cold and fast_hot, within the 4.5 mV budget.
       With every block drawn the mismatch draws hold other offsets, and
       the worst ripple is 3.82, 4.11 and 4.39 mV (draw 3).
     - Row ripple on the extracted buffer, 16 draws at each of three
       corners. The attempts are in the design note Buffer: hand-over bump
       and offset steps in the ripple.
   * - T2
     - The bare mirror load carried more flicker than the input pair, so
       rotation could cut the buffer's flicker by only 1.6 to 2.1 dB.
     - Each side of the load is 36 um by 1.25 um over 15 k of rppd, and the
       second stage is 72 um by 1 um so that DB tracks DA. The static parts
       keep 11.0, 9.1 and 12.4% of the flicker power over 10 to 40 Hz at
       tt, slow_cold and fast_hot (model bench, buffer extracted).
     - Rows flicker_reduction and buffer_loop_pm at every corner, with the
       static share printed by the model bench. The candidates are in the
       design note Model: flicker reduction held by the mirror load.
   * - T3
     - The load's offset, 3 mV sigma at VOUT, overran its share of the
       output error.
     - The degeneration divides the load's offset current by 2.2 to 2.8.
     - Row vout over 16 draws at each of three corners: 588.1 to 612.3 mV
       with every block drawn.
   * - T4
     - The rest copy of R4 was not resized with R4, so NREST sat above VA at
       fast_hot_low.
     - The rest copy repeats the counts of R3 and R4 on units of 5.5 times
       a core unit (since the core was drawn, 16 and 19 units of 1 by
       30.24 um).
     - The crossings run prints VA, NREF and NREST: 559.3, 550.8 and
       542.1 mV at fast_hot_low with R4 of 16 units, as the
       characterisation document records.
   * - T5
     - The pairs' extracted wiring differed by up to 42% and no shield ran
       between the pairs' gate lines.
     - Each pair has a tile of its own, and tiles 1 to 3 are copies of tile
       0. A VSS spine runs up every tile boundary, and the driver sits two
       rows away from the input strips.
     - The make target layout-wiring in the test command holds every pair
       net class within 5% on the extracted netlist (0.42% at most), and
       row ripple.
   * - T6
     - The model's ideal reset predicted 15.2 and 20.0 dB where the
       reference measured 5.9 and 12.3 dB.
     - One rest rate for every trap, fitted to both measurements (2.62
       times the rate while on, residuals -1.34 and +0.78 dB), is the
       model's default. The bench prints the ideal reset beside it as a
       bound.
     - The model test in the reference's configuration, and row
       flicker_reduction judged on the fitted model.
   * - T7
     - The drain switches were grouped as static.
     - Devices are grouped from the nets as windowed and reset, windowed
       only, or static.
     - Model tests with a known answer for each group.
   * - T8
     - The rule tests passed with most thresholds halved or doubled.
     - Each threshold of the rule script has a case just inside and just
       outside it.
     - The rule tests. Each of the 16 thresholds, halved and doubled in
       turn in a copy of the script, fails them in all 32 copies.
   * - T9
     - The logic's reset was never tested from the unknown power-up state.
     - The testbench releases reset from X flops in three extra instances
       and fails on any X or Z on EN. The make target logic-test fails
       when the testbench does.
     - Row logic_bench (0 failures), and the planted fault
       freeze_after_register (19 failures).
   * - T10
     - The hold figure came from a minimum output delay that the constraints
       disowned, and the extraction was scaled by factors with no source in
       the PDK.
     - The constraints state a hold exception on every output with its
       reason, and the extraction is read unscaled at both corners.
     - Rows logic_setup, logic_hold and logic_route (bench flow). The worst
       hold path runs from TEST_FREEZE through an inserted hold buffer to
       the D pin of count[0].

Review of the degenerated mirror load
-------------------------------------

A fresh review read the first degenerated load (15 um by 1.25 um a side over
30 k, second stage 20 um by 1 um) against the specification and the budgets
of the architecture. It simulated the buffer alone on the schematic with
nominal devices at tt, slow_cold and fast_hot, with a deck of its own that
prints each device's operating point frozen and in mid-crossfade, the loop
gain, an input sweep, a temperature sweep and the output offset, and it ran
16 draws of mismatch at each of three corners for both loads. The
buffer_step, handover, psrr and noise benches ran for both loads, and
startup_frozen for the new one only. No extracted netlist was simulated in
the review. Its fault L1 led to the load as now (36 um by 1.25 um over 15 k,
second stage 72 um by 1 um), and its concern L6 to a Miller capacitor of 44 um
by 44 um. The answers give the figures of the design as now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Finding
     - Fix or answer
     - Covered by
   * - L1
     - DA rose by 0.1 V while the pair drain stayed, so in mid-crossfade
       the load switches sat 6 to 39 mV under their saturation voltage at
       every corner (80 to 90 mV over it before). The mid-crossfade output
       moved from the frozen level by up to 0.70 mV at fast_hot. Fault.
     - The wide load over 15 k keeps DA within 12 mV of its level with the
       bare load. The switches have 85 to 93 mV over their saturation
       voltage frozen and 54 to 71 mV in mid-crossfade. The design note
       Buffer: load switches lose saturation over a degenerated load gives
       the cause.
     - Row ripple on the extracted buffer (6.28 mV at fast_hot with the
       first load, 5.54 mV as now).
   * - L2
     - The pair, tail and load margins are as before. The pair is 18 mV
       under its saturation voltage at fast_hot with either load.
     - With 80 um2 devices the pair is 25 mV under it at fast_hot, with a
       drain-source voltage of 0.10 V, about 3.4 thermal voltages. It keeps
       70 mV over it at slow_cold.
     - Row handover_tail and row ripple.
   * - L3
     - VOUT stays within 5 mV of twice the input for inputs of 0.20 to
       0.50 V at fast_hot, and both second-stage devices keep at least
       0.30 V of margin.
     - None needed.
     - Rows vout and function.
   * - L4
     - The systematic offset at VOUT fell from -3.61 to -0.04 mV at fast_hot
       and the random offset from 3.63 to 1.96 mV sigma.
     - As now, the systematic offset is 0.11, -0.03 and 0.69 mV at tt,
       slow_cold and fast_hot, and it drifts by 0.6 mV at most over
       temperature. The bare load's drift had offset the core's, so the
       tempco row now shows the core's own drift (60.81 ppm/C at slow_cold
       and 1.32 V with every block drawn, 33.44 ppm/C before), as the design note Core: temperature
       coefficient once the buffer's offset stops drifting records.
     - Rows vout and tempco.
   * - L5
     - The frozen phase margin fell from 78.5 to 70.2 deg, and the Miller
       zero stays in the left half-plane.
     - As now, 82.5 to 83.5 deg at the three corners and at least 80.1 deg
       at the crossings.
     - Row buffer_loop_pm and the crossings run.
   * - L6
     - The two-pair step overshoot rose from 4.7 to 17.6% at slow_cold.
       Concern.
     - With the Miller capacitor of 32 um the extracted buffer with two
       pairs on overshot by 23.4% at slow_cold, above the own row's 20%.
       With 44 um it overshoots by 3.5% at most (tt) with every block
       drawn.
     - Row buffer_step_overshoot on the extracted buffer.
   * - L7
     - The hand-over spike grew from 0.46 to 0.57 mV at slow_cold and from
       0.61 to 0.85 mV at fast_hot, and settling within 50 uV takes 345 ns
       at worst.
     - As now, 0.49, 0.64 and 0.75 mV at tt, slow_cold and fast_hot on the
       extracted buffer with its fingers merged (0.55 mV at tt with the
       fingers as Magic writes them).
     - Row handover_spike on the extracted buffer.
   * - L8
     - The new resistors add thermal and flicker noise, and the output
       noise still fell.
     - None needed.
     - Row noise.
   * - L9
     - The size comments in the netlist gave the wrong gm/ID of the load and
       the wrong spread of DB against DA. Concern.
     - The comments now give the figures of the load as now.
     - Reading of the netlist.
   * - L10
     - PSRR from VDD was 44.4, 42.8 and 47.3 dB. Rejection from VSS was not
       run, and the resistor bodies sit on VSS.
     - The degenerated diode lets DA follow the supply dependence of the
       bias line, which the bare load balanced against DB, so slow_cold
       lost 0.7 dB (42.92 dB). The design note Buffer: supply rejection at
       slow_cold with a degenerated load gives the attempts in the buffer.
       R4 of 16 units in the core then brought the IP to 43.92, 43.49 and
       47.12 dB (design note Core: supply rejection through R4).
     - Row psrr at every corner and at the crossings.
   * - L11
     - The degenerated diode has one solution for each current, so no
       second stable state was found, and startup_frozen settled.
     - None needed.
     - Row startup and the start-up mismatch run.
   * - L12
     - At tt the load kept 6.9% of the pair's flicker power.
     - As now, the static parts keep 9.1 to 12.4% of the buffer's flicker
       power on the extracted buffer.
     - Row flicker_reduction and the static share of the model bench.

Review of the drawn core
------------------------

A fourth review read the first drawn core against its layout requirements:
the layout script, the schematic recast into units, the simulation netlist
and the matching check. It rebuilt the GDS, ran the matching check, the own
rule script, the planted unit swap on a copy and one core_tempco run, and it
ran schematic trials of its own with estimated wire resistances. It ran no
DRC, LVS or whole configuration. C1 to C9 are its findings, and the answers
give the design as now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Finding
     - Fix
     - Covered by
   * - C1
     - Serious. Each resistor string was linked across the whole 430 um row
       on 0.2 um of Metal3, about 165 ohm a string whatever its count, and
       NQ2 added 157 ohm in series with R1. A schematic trial with those
       resistances moved the box coefficient by tens of ppm/C, and the C-only
       extraction never saw it.
     - Every net of the resistor row and VA, VB, NQ2, NREF and VREF have
       1.5 um tracks and spines, about 22 ohm a string. The same trial with
       the resistances as now lowers the coefficient by about 4.5 ppm/C, so
       the signed-off figure is the higher one. The design note Core: wire
       resistance of the interleaved strings gives the runs.
     - Row core_tempco on the extracted core, and the trial in the design
       note.
   * - C2
     - The rows of PG sources had no dummies at their ends.
     - Each row ends in a dummy unit on VDD at each side, drawn apart from
       the unit cell so that the matching check does not count it.
     - DRC and LVS of rota_core.toml.
   * - C3
     - The resistor interleave is balanced (every first moment zero, no
       clusters), but no check reads it back from the GDS.
     - Not fixed. The matching check reads the HBT array and the PG sources
       only, and the layout guide says so.
     - The interleave search refuses any order whose moments are not zero.
   * - C4
     - The rest unit is 5.5 core units only with the heads counted, so
       VREST drifts by about 0.9 mV against VREF over temperature.
     - None. VREST only holds the resting gates, and the hand-over spike and
       ripple rows cover its effect.
     - Rows handover_spike and ripple.
   * - C5
     - The netlist reductions are sound, but nothing backs the body merge
       with a run at the new R4.
     - The psrr bench gave the same figure on Magic's netlist and on the
       merged one at R4 of 14 units (design note Core: floating resistor
       bodies slow every time step). It was not rerun at 16 units.
     - Row psrr on the merged netlist.
   * - C6
     - With R4 of 16 units NREF sits 8 mV under VA at fast_hot_low, and
       mismatch can put it above VA. The whole IP's 43.5 dB at slow_cold is
       under the core's 44 dB share.
     - The loss above VA grows with the excess (42.7 dB with 17 units), so
       a crossing costs a fraction of a dB. The core's share is not met at
       slow_cold, while the whole IP keeps 43.4 dB. The psrr row has no
       mismatch run.
     - Row psrr at every corner and the crossings run.
   * - C7
     - The planted unit swap rebuilds only the GDS, not the simulation
       netlist.
     - None needed, because the matching check reads the GDS.
     - Fault core_q1_unit_swapped.
   * - C8
     - rota_analog lost its wire estimates while the amplifier and the
       start-up were still schematics.
     - Every block is now drawn, so every link is in an extraction.
     - Every bench of rota.toml.
   * - C9
     - Coupling into VREF and the balance of VA against VB were read from
       the extraction and need no change.
     - None needed.
     - Row psrr.

