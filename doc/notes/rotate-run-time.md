# Rotate testbench: run time

## How the testbench runs

The rotate testbench simulates the whole IP with the co-simulated ring counter, rotating at 1 MHz into 5 pF, with the extracted buffer. It starts in the running state that follows a reset, with pair 0 on. The co-simulated logic holds every EN low until its first step, so EN0 is held high by an initial condition during the operating point only, and the logic drives it high 0.3 ns into the transient. Nodesets guide the buffer's loop, pairs, switch nets and drivers, and the input and output cells of rota_top, to that state. The operating point must then converge by plain Newton or by stepping. The transient operating point is switched off (`optran 1 1 1 0 1u 0`), so a failed operating point stops the run and voids its figures.

The reset is released at 0.3 us and passes two synchronizer flops, so the first hand-over comes at 2.5 us and every pair has had its first turn by 4.5 us. The first turn of a pair differs from the later ones, because its rest began at the operating point. At tt on nominal devices the first turn of pair 3 took VOUT 0.12 mV lower than any later hand-over. The window therefore runs from 5 to 13 us, which holds two whole rotations (eight hand-overs), and the run stops at 13 us.

The XSPICE bridges make ngspice lower trtol from 7 to 1 for the whole circuit. The testbench sets it to 4 (`set xtrtol=4`) and lets the step grow to 20 ns.

The buffer's guess comes from rota_analog (spice/rota_buffer_guess.sp), whose inner names signoff maps onto the schematic or the extracted netlist, so the testbench also runs on the schematic (`--schematic`). At tt on nominal devices two schematic runs took 66.8 and 89.0 s of ngspice transient time against the budget of 60 s, each with other simulations on the machine, and 5,369 accepted time points against about 5,760 on the extracted buffer. With the drain switches of 2.5 um by 0.75 um and no other simulation on the machine, a schematic run took 65.8 s. The per-run budget was later withdrawn, and the budget that stands is the whole CI run at 20 minutes on 8 cores. The README gives the time of one rotate run in the last CI run.

## Run time

The CPU time is the user time of `signoff sim` (under `/usr/bin/time`) divided by the number of runs, one thread a run, with the extracted buffer. Other simulations shared the machine during these runs, so a run alone can be somewhat faster.

| Testbench | Corner | Samples | Time points accepted | Rejected | CPU per run |
| --- | --- | --- | --- | --- | --- |
| before, 16 us, transient operating point, trtol 1, 2 ns | tt | nominal | | | 207 s |
| running state, 16 us, trtol 1, 2 ns | tt | nominal | 16,395 | 4,339 | 182 s |
| running state, 13 us, trtol 1, 20 ns | tt | nominal | 8,707 | 3,594 | 129 s |
| running state, 13 us, trtol 2, 20 ns | tt | nominal | 7,078 | 2,901 | 110 s |
| running state, 13 us, trtol 4, 20 ns (as now) | tt | nominal | 5,761 | 2,369 | 93 s |
| running state, 13 us, trtol 7, 20 ns | tt | nominal | 4,867 | 1,941 | 82 s |
| before | slow_cold | 16 | | | 261 s |
| as now | slow_cold | 16 | 5,680 to 5,850 | 2,330 to 2,430 | 91 s |

The device load still takes about three quarters of the time. Each clock edge costs about 80 time points, and each hand-over about 700, most of them in the 50 ns after the clock edge, where the drivers' gates switch. A trtol of 7 was not kept, because it stopped two samples at slow_cold with "timestep too small" in the start-up's npn13G2 devices (xstartup.xqba) in an earlier 16 us run from the transient operating point.

## Runs over the mismatch samples

Every run below reached its operating point without the transient fallback: by plain Newton at tt and slow_cold, and by source stepping at fast_hot, where the core alone already needs it.

| Testbench | Corner | Samples | Worst vout_mv | Worst ripple_mv | CPU per run |
| --- | --- | --- | --- | --- | --- |
| before | tt | nominal | 597.24 | 3.392 | 207 s |
| as now | tt | nominal | 597.24 | 3.409 | 93 s |
| before | slow_cold | 16 | 588.62 | 6.800 | 261 s |
| as now | slow_cold | 16 | 588.62 | 6.825 | 85 to 99 s, 90 s on average |
| as now | tt | 16 | 585.92 | 6.159 | 90 to 152 s, 109 s on average |
| as now | fast_hot | 16 | 582.48 | 6.453 | 89 to 170 s, 117 s on average |

The CPU time of a run followed the load of the machine, not the run. Every run took 27,500 to 28,600 Newton iterations at tt and slow_cold and 31,100 to 32,000 at fast_hot, with 5,700 to 5,900 time points, but between 3.2 and 5.4 ms an iteration. The runs above 150 s were made while other long simulations shared the machine. The per-run figures of the mismatch runs are ngspice's transient time. The user time of the tt and fast_hot command came to 122 s a run, with the operating point and the post script.

The ripple row still misses its 6 mV limit in samples 3 and 11 at slow_cold, sample 11 at tt and sample 11 at fast_hot. tt and fast_hot were not rerun with the testbench as it was before, so their figures were compared on nominal devices at tt only.

## Figures against the 16 us run

The figures of the shortened run were compared with those of the testbench as it was before (16 us from the transient operating point, window 8 to 16 us, trtol 1, 2 ns) on the same samples.

| Corner | Sample | vout_mv before | vout_mv now | ripple_mv before | ripple_mv now |
| --- | --- | --- | --- | --- | --- |
| tt | nominal | 597.244 | 597.24 | 3.392 | 3.409 |
| slow_cold | 1 | 608.787 | 608.822 | 5.854 | 5.861 |
| slow_cold | 2 | 594.079 | 594.096 | 5.446 | 5.441 |
| slow_cold | 3 | 607.244 | 607.234 | 6.756 | 6.709 |
| slow_cold | 4 | 595.150 | 595.167 | 4.457 | 4.468 |
| slow_cold | 5 | 610.294 | 610.278 | 5.499 | 5.492 |
| slow_cold | 6 | 590.207 | 590.189 | 5.162 | 5.168 |
| slow_cold | 7 | 605.646 | 605.663 | 5.579 | 5.579 |
| slow_cold | 8 | 590.849 | 590.868 | 4.684 | 4.673 |
| slow_cold | 9 | 607.966 | 607.978 | 5.020 | 5.013 |
| slow_cold | 10 | 595.856 | 595.874 | 5.341 | 5.321 |
| slow_cold | 11 | 594.977 | 594.986 | 6.800 | 6.825 |
| slow_cold | 12 | 595.109 | 595.102 | 4.306 | 4.318 |
| slow_cold | 13 | 604.326 | 604.348 | 3.553 | 3.558 |
| slow_cold | 14 | 588.621 | 588.623 | 4.515 | 4.544 |
| slow_cold | 15 | 611.296 | 611.278 | 5.064 | 5.055 |
| slow_cold | 16 | 602.578 | 602.578 | 4.787 | 4.788 |

Over the 16 samples at slow_cold, vout_mv moved by 0.035 mV at most and ripple_mv by 0.047 mV at most (sample 3). The worst figures were 588.62 mV and 6.80 mV before, and 588.62 mV and 6.83 mV now.

Sample 3 at slow_cold was also run by hand from the running state for 16 us with trtol 1 and a 2 ns step. Its ripple_mv was 6.719 mV over 5 to 13 us and 6.717 mV over 8 to 16 us, so it had settled by 5 us, and trtol 4 with the 20 ns step moved it by 0.010 mV only. Most of the difference to the testbench as it was before comes from that testbench itself. From the transient operating point, the lowest VOUT over 8 to 16 us was still 0.035 mV below the settled value.

## KLU and the rest of the CI run

The startup, system and hand-over decks set `.options klu`, and the rotate deck keeps the default solver. On slow_cold samples 3 and 11 of the rotate deck, rerun from the run folders of a CI run with equal seeds, KLU took 95 and 98 s against 110 and 113 s with the default solver, and ripple_mv moved by 0.003 mV at most (6.827 against 6.824 mV). A reltol of 1e-3 took 58 and 65 s but moved ripple_mv by 0.11 and 0.07 mV, so it was not kept. In a clean-clone CI run with KLU, the operating points of fast_hot samples 4 and 5 failed (gmin stepping, then source stepping) and voided both rows of the rotate bench. Rerun with the default solver, both converged by source stepping as before, so KLU was taken out of the rotate deck.

In the clean-clone CI run before these changes (24.9 minutes on 8 cores), the rotate runs of the 16 draws at each of three corners filled the first 11 minutes, and the three startup runs, which signoff starts only after them, took 11 to 12 minutes more. The startup deck now runs a 40 us record with a trtol of 4 and KLU. On the 60 us records of that CI run, the settle time measured at 40 us was equal at all three corners. On nominal devices at the three corners it ran in 235 to 240 s, the system deck in 150 to 157 s and the handover deck in 44 to 53 s, with five simulations on the machine, against 650 to 730 s, 250 to 280 s and 154 to 158 s in the CI run. Their figures stayed equal, except the hand-over figures that moved as given in the deck.

The clean-clone CI run of commit 3759c3d, with the model bench, the flow and four faults, took 18.3 minutes on 8 cores (129.5 CPU-minutes), against 24.9 minutes before these changes. The runs in this note were made with the buffer's drain switches of 4 um by 0.25 um and its first-cut layout. The clean-clone CI run of commit a6d269a, with the switches of 2.5 um by 0.75 um and the shielded layout, took 16.4 minutes on 8 cores (117.2 CPU-minutes).
