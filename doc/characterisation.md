# rota characterisation

rota holds VOUT at 600 mV from a Banba core of 300 mV and a buffer of gain 2 whose four PMOS input pairs take turns. The runs in this document are too long for CI, so they are make targets or single commands whose results are kept here. The start-up over mismatch and the corner crossings were run on commit adeae36, with every block drawn and R4 of the core at 16 units (22.8 k). The temperature coefficient at nine points and the escape come from the CI run of the same commit. The comparison of R4 near the end was made with an earlier design, with R4 at 20.4 k, the core from its schematic and the buffer as drawn before, with the bare mirror load.

## How the runs are made

You start each run from the project's root after `make all`. The targets run `signoff sim` on signoff/rota_crossings.toml, which adds the crossing corners to the main configuration, and write their runs under build/runs/. `JOBS` sets the number of parallel simulations (2 by default, so `make crossings JOBS=1` runs on one core).

In every run below except the comparison of R4, the four blocks are simulated from the netlists of their drawn layouts (build/layout/CELL_sim.spice). The buffer_loop bench is the exception, because it builds its two loops from the buffer's inner blocks, so its figures come from the buffer's schematic. Runs with samples use the kit's mismatch sections with fixed seeds 1 to 16. All other runs use nominal devices.

| Corner | Process | VDD | Temperature | Passives and HBT |
| --- | --- | --- | --- | --- |
| tt | tt | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | worst case |
| fast_hot | ff | 1.32 V | 85 C | best case |
| slow_cold_high | ss | 1.32 V | -40 C | worst case |
| fast_hot_low | ff | 1.08 V | 85 C | best case |
| slow_best_passives | ss | 1.08 V | -40 C | best case |
| fast_worst_passives | ff | 1.32 V | 85 C | worst case |

## Start-up over mismatch

Target `make startup-mismatch`, bench startup_frozen (10 us supply ramp from 0 V with uic, counter frozen on pair 0, 5 pF load), corners tt, slow_cold and fast_hot, 16 mismatch samples each, every block extracted. The table comes from `make startup-mismatch JOBS=8`.

| Corner | Worst settle time | Sample | Worst supply current | Sample |
| --- | --- | --- | --- | --- |
| tt | 12.72 us | 10 | 143.1 uA | 16 |
| slow_cold | 16.00 us | 7 | 125.9 uA | 16 |
| fast_hot | 10.12 us | 7 | 161.9 uA | 13 |

Every run of the 16 draws at each of three corners started and settled to within 1% of its final VOUT. The settle times range from 8.95 to 16.00 us against the 50 us of the specification, and the supply current, averaged over the last 8 us, ranges from 119.2 to 161.9 uA against 200 uA. Both are rows of the crossings configuration (startup_mismatch and startup_mismatch_idd), and both are met. The run before the blocks were drawn, with R4 at 20.4 k, gave the same picture (worst 15.72 us at slow_cold and 162.7 uA at fast_hot).

## Corner crossings

Target `make crossings`, benches core_loop, psrr, buffer_loop and startup_frozen, corners slow_cold_high, fast_hot_low, slow_best_passives and fast_worst_passives, nominal devices, every block extracted (buffer_loop from the buffer's schematic, as above). The table comes from `make crossings JOBS=6`.

| Corner | Core loop phase margin | PSRR at 10 kHz | VOUT at the PSRR operating point | VA | NREF | NREST | Buffer loop phase margin | Settle time | Supply current |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| slow_cold_high | 71.2 deg | 45.5 dB | 601.6 mV | 740.4 mV | 554.1 mV | 554.7 mV | 85.9 deg | 16.08 us | 130.4 uA |
| fast_hot_low | 53.2 deg | 43.1 dB | 598.7 mV | 559.3 mV | 550.8 mV | 542.1 mV | 81.9 deg | 9.86 us | 152.5 uA |
| slow_best_passives | 53.9 deg | 43.1 dB | 597.8 mV | 733.4 mV | 550.5 mV | 546.3 mV | 80.1 deg | 12.51 us | 146.6 uA |
| fast_worst_passives | 65.4 deg | 45.8 dB | 605.2 mV | 570.2 mV | 557.4 mV | 551.9 mV | 84.7 deg | 13.62 us | 134.3 uA |

Every block works at every crossing and meets its rows. Both loops keep more than 45 deg of margin, the buffer loop more than 80 deg, and the worst supply rejection is 43.1 dB at fast_hot_low and slow_best_passives against 40 dB. VA, NREF and NREST are the operating point of the psrr bench. With R4 and its rest copy at 16 units, NREF sits 8.5 mV and NREST 17 mV under VA at fast_hot_low, where NREF must stay under VA (design note Core: supply rejection through R4). Before the blocks were drawn, with R4 at 20.4 k, the same target gave 42.6 to 46.2 dB and NREF 33 mV under VA at fast_hot_low. The first run of this target, with R4 at 32.7 k, gave 37.3 dB there, and the design note Core: supply rejection at fast_hot_low gives its cause and the change of R4 that mended it. The locked psrr row holds the crossing in the crossings configuration, so no own row was added.

### VOUT line test

The same target then runs psrr at slow_cold and slow_cold_high, which differ only in the supply.

| Source of the figure | VOUT at 1.08 V | VOUT at 1.32 V | Change |
| --- | --- | --- | --- |
| psrr operating point at -40 C (slow_cold, slow_cold_high) | 601.09 mV | 601.58 mV | 0.49 mV |
| psrr operating point at -40 C, before the blocks were drawn | 601.88 mV | 602.31 mV | 0.43 mV |
| psrr operating point at -40 C, buffer as drawn before | 600.97 mV | 601.52 mV | 0.55 mV |

The current design moves VOUT by 0.49 mV over the supply range at -40 C, about 2.0 mV/V. The operating-point guess of the whole IP infers the temperature from VDD, which holds at the three main corners only, so the psrr bench sets the guess for the temperature that it simulates. In the first run of this target, before that change and before the buffer's guidance was added to rota_analog, the psrr bench reached its operating point at slow_cold_high only through the transient fallback of ngspice, which left VOUT about 3.8 mV low (597.73 mV) and gave 44.7 dB.

## Temperature coefficient at nine points

Bench tempco of the CI run of commit adeae36 (counter frozen on pair 0, 5 pF load), corners tt, slow_cold and fast_hot, each at VDD 1.08, 1.2 and 1.32 V, nominal devices, every block extracted. The figure is the box coefficient of VOUT over -40 to 85 C. `signoff sim signoff/rota.toml tempco --samples 0 -j 8 --out build/runs/tempco` makes the same runs.

| Corner | 1.08 V | 1.2 V | 1.32 V |
| --- | --- | --- | --- |
| tt | 28.74 ppm/C | 41.00 ppm/C | 42.46 ppm/C |
| slow_cold | 45.14 ppm/C | 59.03 ppm/C | 60.81 ppm/C |
| fast_hot | 20.37 ppm/C | 30.66 ppm/C | 31.55 ppm/C |

All nine points meet 80 ppm/C, the worst being 60.81 ppm/C at slow_cold and 1.32 V. With the bare mirror load of the buffer the worst was 33.44 ppm/C, because the bare load's offset drift offset the core's (design note Core: temperature coefficient once the buffer's offset stops drifting). The core alone, in the core_tempco bench of rota_core.toml, gives 53.50 ppm/C there. Each point starts from a plain Newton solution at 27 C and sweeps down to -40 C and up to 85 C, and the post script found no step in any sweep. The design note Temperature sweep with the extracted buffer describes an earlier failure of these sweeps and its fix.

## Escape from the false state

Target `make false-state`, bench escape, corner tt at 1.32 V, nominal devices, every block extracted. The figures come from the CI run of commit adeae36, which runs the same bench.

| Figure | Value | Limit |
| --- | --- | --- |
| VREF at the start | 340.72 mV | at least 330 mV |
| VREF after 40 us | 300.51 mV | 297 to 303 mV |
| Injection command after 40 us | 23.6 mV | |

The bench starts in the false DC state of the core with the start-up injecting, and the circuit leaves it. The start-up has released by the end of the run.

## Effect of the change of R4 at the main corners

These benches were rerun at tt, slow_cold and fast_hot with nominal devices and the buffer extracted after R4 went from 32.7 k to 20.4 k. The core was then a schematic, and the buffer was drawn as before, with 4 um by 0.25 um drain switches. R4 is now 16 units of the core's resistor unit (22.8 k), and the design note Core: supply rejection through R4 gives that change.

| Bench | Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| psrr | PSRR at 10 kHz, R4 32.7 k | 41.31 dB | 52.79 dB | 43.68 dB |
| psrr | PSRR at 10 kHz, R4 20.4 k | 43.24 dB | 43.75 dB | 44.97 dB |
| psrr | VOUT, R4 32.7 k | 598.71 mV | 596.10 mV | 596.91 mV |
| psrr | VOUT, R4 20.4 k | 599.49 mV | 597.09 mV | 597.37 mV |
| noise | Output noise, 10 Hz to 100 kHz, R4 32.7 k | 65.69 uV | 58.20 uV | 70.98 uV |
| noise | Output noise, 10 Hz to 100 kHz, R4 20.4 k | 65.80 uV | 58.41 uV | 71.06 uV |
| core_loop | Phase margin, R4 32.7 k | 63.76 deg | 70.29 deg | 56.66 deg |
| core_loop | Phase margin, R4 20.4 k | 63.59 deg | 70.38 deg | 56.72 deg |
| startup_frozen | Settle time, R4 32.7 k | 12.54 us | 15.50 us | 10.28 us |
| startup_frozen | Settle time, R4 20.4 k | 12.23 us | 15.56 us | 8.86 us |
| startup_frozen | Supply current, R4 32.7 k | 140.32 uA | 123.04 uA | 159.14 uA |
| startup_frozen | Supply current, R4 20.4 k | 140.33 uA | 123.05 uA | 159.15 uA |
| tempco | Worst of three supplies, R4 32.7 k | 17.54 ppm/C | 36.69 ppm/C | 18.16 ppm/C |
| tempco | Worst of three supplies, R4 20.4 k | 16.50 ppm/C | 35.68 ppm/C | 19.83 ppm/C |
| startup | Settle time, R4 20.4 k | 12.43 us | 15.87 us | 9.69 us |
| startup | Supply current, R4 20.4 k | 143.00 uA | 124.75 uA | 164.63 uA |
| system | VOUT, R4 20.4 k | 597.77 mV | 603.32 mV | 595.70 mV |
| rotate | VOUT, R4 20.4 k | 597.87 mV | 603.31 mV | 595.67 mV |
| rotate | Ripple, R4 20.4 k | 3.39 mV | 4.26 mV | 3.79 mV |

The supply rejection moved most. It rose by 1.9 dB at tt and 1.3 dB at fast_hot, and fell from 52.8 to 43.8 dB at slow_cold, which is the trade that the design note describes. VOUT at the psrr operating point rose by 0.5 to 1.0 mV. The fast_hot settle time of the frozen start-up fell from 10.28 to 8.86 us. Noise, loop margin, supply current and the temperature coefficient moved by less than 0.3 uV, 0.2 deg, 0.01 uA and 1.7 ppm/C. The rotate, startup and system benches were run only with the new R4, and every figure meets its row.

## Run times

| Run | Simulations | Time |
| --- | --- | --- |
| make startup-mismatch JOBS=8 | 48 | 2.2 minutes, 16.1 CPU-minutes |
| make crossings JOBS=6, four benches and the line test | 18 | 1.2 minutes, 4.0 CPU-minutes |
