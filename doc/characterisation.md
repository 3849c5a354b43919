# rota characterisation

rota holds VOUT at 600 mV from a Banba core of 300 mV and a buffer of gain 2 whose four PMOS input pairs take turns. The runs in this document are too long for CI, so they are make targets or single commands whose results are kept here. The start-up over mismatch and the corner crossings were run on the current design, with R4 of the core at 20.4 k and its rest copy at 53.4 um, and the buffer with its degenerated mirror load, 80 um2 input devices, the Miller capacitor of 44 um by 44 um and one tile per pair in the layout. The temperature runs and the comparison of R4 near the end were made with the buffer as drawn before, with the bare mirror load.

## How the runs are made

You start each run from the project's root after `make all`. The targets run `signoff sim` on signoff/rota_crossings.toml, which adds the crossing corners to the main configuration, and write their runs under build/runs/. `JOBS` sets the number of parallel simulations (2 by default, so `make crossings JOBS=1` runs on one core).

In every run below, rota_buffer is simulated from the netlist that signoff extracts from its drawn layout, while rota_startup, rota_core and rota_core_amp are schematics. The buffer_loop bench is the exception, because it builds its two loops from the buffer's inner blocks, so its figures come from the buffer's schematic. Runs with samples use the kit's mismatch sections with fixed seeds 1 to 16. All other runs use nominal devices.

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

Target `make startup-mismatch`, bench startup_frozen (10 us supply ramp from 0 V with uic, counter frozen on pair 0, 5 pF load), corners tt, slow_cold and fast_hot, 16 mismatch samples each, buffer extracted.

| Corner | Worst settle time | Sample | Worst supply current | Sample |
| --- | --- | --- | --- | --- |
| tt | 12.43 us | 10 | 143.3 uA | 10 |
| slow_cold | 15.72 us | 10 | 125.7 uA | 10 |
| fast_hot | 9.44 us | 10 | 162.7 uA | 10 |

Every run of the 16 draws at each of three corners started and settled to within 1% of its final VOUT. The settle times range from 7.33 to 15.72 us against the 50 us of the specification, and the supply current, averaged over the last 8 us, ranges from 120.4 to 162.7 uA against 200 uA. Both are rows of the crossings configuration (startup_mismatch and startup_mismatch_idd), and both are met. The earlier runs, with R4 at 32.7 k and with the buffer as drawn before, gave the same picture (worst 15.62 and 15.66 us at slow_cold, 161.8 and 163.0 uA at fast_hot), so no start-up change was needed.

## Corner crossings

Target `make crossings`, benches core_loop, psrr, buffer_loop and startup_frozen, corners slow_cold_high, fast_hot_low, slow_best_passives and fast_worst_passives, nominal devices, buffer extracted (buffer_loop from the buffer's schematic, as above). The table comes from `make crossings JOBS=8`.

| Corner | Core loop phase margin | PSRR at 10 kHz | VOUT at the PSRR operating point | VA | NREF | NREST | Buffer loop phase margin | Settle time | Supply current |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| slow_cold_high | 72.8 deg | 45.8 dB | 602.3 mV | 740.4 mV | 529.8 mV | 527.8 mV | 85.9 deg | 15.88 us | 130.4 uA |
| fast_hot_low | 55.8 deg | 43.7 dB | 599.4 mV | 559.3 mV | 526.6 mV | 516.6 mV | 81.9 deg | 8.53 us | 152.8 uA |
| slow_best_passives | 57.5 deg | 42.6 dB | 598.7 mV | 733.5 mV | 526.5 mV | 524.2 mV | 80.1 deg | 12.20 us | 148.0 uA |
| fast_worst_passives | 67.6 deg | 46.2 dB | 605.9 mV | 570.0 mV | 532.8 mV | 522.0 mV | 84.7 deg | 13.32 us | 133.5 uA |

Every block works at every crossing and meets its rows. Both loops keep more than 45 deg of margin, the buffer loop more than 60 deg, and the worst supply rejection is 42.6 dB at slow_best_passives against 40 dB. VA, NREF and NREST are the operating point of the psrr bench. NREST, the drain of the rest copy, sits within 10 mV of NREF and 43 mV below VA at fast_hot_low, where it sat above VA before R4's copy was resized with R4. The table comes from `make crossings JOBS=3`. A run with the Miller capacitor at 32 um gave the same supply rejection and core loop margins, and buffer loop margins of 68.0 to 75.6 deg. With the buffer as drawn before and the rest copy at 86.3 um, the same target gave 41.6 dB at fast_hot_low and buffer loop margins of 74.8 to 81.3 deg. The first run of this target, with R4 at 32.7 k, gave 37.3 dB there. The loss was the DC line sensitivity of VREF, and the design note Core: supply rejection at fast_hot_low gives its cause and the change of R4 that mended it. The locked psrr row holds the crossing in the crossings configuration, so no own row was added.

### VOUT line test

The same target then runs psrr at slow_cold and slow_cold_high, which differ only in the supply.

| Source of the figure | VOUT at 1.08 V | VOUT at 1.32 V | Change |
| --- | --- | --- | --- |
| psrr operating point at -40 C (slow_cold, slow_cold_high) | 601.88 mV | 602.31 mV | 0.43 mV |
| psrr operating point at -40 C, buffer as drawn before | 600.97 mV | 601.52 mV | 0.55 mV |
| tempco sweeps at slow_cold, point at -40 C, buffer as drawn before | 600.96 mV | 601.51 mV | 0.55 mV |

The current design moves VOUT by 0.43 mV over the supply range at -40 C, about 1.8 mV/V. With the buffer as drawn before, the psrr operating points and the tempco sweeps agreed at 2.3 mV/V. The operating-point guess of the whole IP infers the temperature from VDD, which holds at the three main corners only, so the psrr bench now sets the guess for the temperature that it simulates. In the first run of this target, before that change and before the buffer's guidance was added to rota_analog, the psrr bench reached its operating point at slow_cold_high only through the transient fallback of ngspice, which left VOUT about 3.8 mV low (597.73 mV) and gave 44.7 dB.

## Temperature coefficient at nine points

Command `signoff sim signoff/rota.toml tempco --samples 0 -j 8 --out build/runs/tempco`, bench tempco (counter frozen on pair 0, 5 pF load), corners tt, slow_cold and fast_hot, each at VDD 1.08, 1.2 and 1.32 V, nominal devices, buffer extracted. The figure is the box coefficient of VOUT over -40 to 85 C.

| Corner | 1.08 V | 1.2 V | 1.32 V |
| --- | --- | --- | --- |
| tt | 4.06 ppm/C | 12.98 ppm/C | 15.12 ppm/C |
| slow_cold | 16.89 ppm/C | 31.27 ppm/C | 33.44 ppm/C |
| fast_hot | 24.57 ppm/C | 17.08 ppm/C | 16.55 ppm/C |

All nine points meet 80 ppm/C, the worst being 33.44 ppm/C at slow_cold and 1.32 V (35.68 ppm/C with the buffer as drawn before). Each point starts from a plain Newton solution at 27 C and sweeps down to -40 C and up to 85 C, and the post script found no step in any sweep. Before the bench was changed, six of the nine points gave no figure (every tt and every slow_cold point), because the operating point fell back to source stepping or to the transient fallback with the extracted buffer. The design note Temperature sweep with the extracted buffer describes the failure and the fix.

## Escape from the false state

Target `make false-state`, bench escape, corner tt at 1.32 V, nominal devices, buffer extracted.

| Figure | Value | Limit |
| --- | --- | --- |
| VREF at the start | 340.81 mV | at least 330 mV |
| VREF after 40 us | 300.87 mV | 297 to 303 mV |
| Injection command after 40 us | 23.6 mV | |

The bench starts in the false DC state of the core with the start-up injecting, and the circuit leaves it. The start-up has released by the end of the run.

## Effect of the change of R4 at the main corners

These benches were rerun at tt, slow_cold and fast_hot with nominal devices and the buffer extracted after R4 went from 32.7 k to 20.4 k. The buffer was then drawn as before, with 4 um by 0.25 um drain switches.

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

| Run | Simulations | CPU time |
| --- | --- | --- |
| make startup-mismatch | 48 | 692 s |
| make crossings, four benches and the line test | 18 | 135 s |
| tempco alone, nine points | 9 | 112 s |
| make false-state | 1 | 20 s |
| rotate, startup and system at the three main corners | 9 | 3421 s |
| psrr, core_loop, noise and startup_frozen with R4 at 32.7 k | 12 | 305 s |
| tempco before its change, nine points | 9 | 522 s |
