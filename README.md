# rota

rota is a 600 mV reference with a low-flicker buffered output for an optical-link transceiver on IHP SG13G2. A Banba bandgap core with npn13G2 diodes at an 8:1 area ratio sets 300 mV, and a two-stage Miller buffer with a gain of 2 drives VOUT into 5 pF. The buffer's input stage has four PMOS pairs that take turns under a SystemVerilog ring counter. Each pair is on for a quarter of the time and rests with zero gate-source voltage, which cuts the 1/f noise of its devices. A test pin freezes the counter on one pair so that a tester can measure each path. Every circuit is hand-written SPICE on sg13_lv devices, the kit's rppd resistors and MIM capacitors.

```
            +-------------+  PG, VA  +---------------+
 VDD ------>| rota_startup|--------->|               |--- VREF 300 mV, C_REF ----+
            +-------------+          |   rota_core   |--- VREST 300 mV ------+   |
                                     |  Banba, 9:72  |--- IB_BUF ---------+  |   |
            +---------------+   VA   |  npn13G2,rppd |                    v  v   v
            | rota_core_amp |<-------|               |          +----------------------+
            | 2-stage, NMOS |<-------|               |          |     rota_buffer      |
            | input pair    |--PG--->|               |          | 4 switched PMOS      |--> VOUT 600 mV, 5 pF
            +---------------+   VB   +---------------+          | pairs, drain-side    |
                    ^ IB_AMP (from rota_core)                   | crossfade, gain 2    |
                                                                +----------------------+
 CLK_ROT, RST_N, TEST_FREEZE, TEST_SEL[1:0] --> rota_ring (SystemVerilog) --- EN[3:0] ----^
```

## Results

Every analog block is drawn (layout/), and every bench of the whole IP simulates the netlists that signoff extracts from the four layouts, with wiring capacitance. The buffer_loop and handover_tail benches break the buffer open, so their figures come from the buffer's schematic, while the core, its amplifier and the start-up stay extracted there. Each drawn block is simulated through build/layout/CELL_sim.spice, Magic's netlist with the parallel fingers of each device merged into one device and the shorted dummies left out (layout/README.md, Simulation netlist). signoff's table says "met on the schematic" for most rows because their benches also hold kit standard cells (the tie cells, the pin drivers and the routed logic's cells), which have no layout of the project's. Every figure below comes from one whole `signoff run` of each configuration inside `.ci/run` on a fresh clone of commit adeae36 (21.1 minutes on 8 cores, 147 CPU-minutes). Rows with mismatch give the worst of 16 fixed-seed draws at each of three corners. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives and HBT) and fast_hot (ff, 1.32 V, 85 C, best-case passives and HBT).

| Row | Limit | Figure | Bench | Corners | Netlists | Status |
| --- | --- | --- | --- | --- | --- | --- |
| Output, rotating, 16 draws | 560 to 640 mV | 612.3 mV (fast_hot, draw 14), range 588.1 to 612.3 mV | rotate | all three | all four blocks extracted | met |
| Rotation ripple, 16 draws | 6 mV | 4.39 mV (fast_hot, draw 3), 3.82 at tt and 4.11 at slow_cold | rotate | all three | all four extracted | met |
| Temperature coefficient, box | 80 ppm/C | 60.81 ppm/C (slow_cold, 1.32 V) | tempco | all three at 1.08, 1.2, 1.32 V | all four extracted | met |
| Core temperature coefficient, box (rota_core.toml) | 80 ppm/C | 53.50 ppm/C (slow_cold, 1.32 V) | core_tempco | all three at 1.08, 1.2, 1.32 V | core, amplifier and start-up extracted | met |
| PSRR at 10 kHz | 40 dB | 43.49 dB (slow_cold), 43.92 at tt, 47.12 at fast_hot | psrr | all three | all four extracted | met |
| Output noise, 10 Hz to 100 kHz | 80 uV | 61.95 uV (fast_hot), 55.55 at tt, 49.43 at slow_cold | noise | all three | all four extracted | met |
| Start-up to 1% | 50 us | 15.44 us (slow_cold) | startup | all three | all four extracted | met |
| Supply current | 200 uA | 142.4 uA | startup | tt | all four extracted | met |
| Whole IP with logic, typical | 560 to 640 mV | 600.8 mV | system | tt | all four extracted | met |
| Whole IP with logic, every corner | 560 to 640 mV | 601.4 mV (slow_cold) | system | all three | all four extracted | met |
| Core loop phase margin | 45 deg | 53.9 deg (fast_hot) | core_loop | all three | core, amplifier and start-up extracted | met |
| Buffer loop phase margin, frozen and mid-crossfade | 45 deg | 82.5 deg (fast_hot) | buffer_loop | all three | buffer schematic | met |
| Buffer step overshoot, frozen and two pairs on (own row) | 20% | 3.5% (tt) | buffer_step | all three | buffer extracted | met |
| Hand-over spike | 4 mV | 0.75 mV (fast_hot) | handover | all three | buffer extracted | met |
| Hand-over tail step | 10% | 9.70% (fast_hot) | handover_tail | all three | buffer schematic | met |
| Escape from the false state (own rows) | start at least 330 mV, end 297 to 303 mV | 340.7 mV, then 300.5 mV | escape | tt at 1.32 V | all four extracted | met |
| Logic testbench failures | 0 | 0 | logic | RTL in Icarus | | met |
| Buffer alone, ripple (rota_buffer.toml) | 6 mV | 1.43 mV (fast_hot), 0.94 at tt | buffer_rotate | all three, nominal devices | buffer extracted | met |
| Model agreement at 1 kHz | 2 dB | 0.012 dB (fast_hot), 0.005 at tt, 0.003 at slow_cold | model | all three, nominal devices | all four extracted | met |
| Flicker reduction (stretch), model figure, fitted rest | 6 dB | 6.89 dB (fast_hot), 7.17 at tt, 7.60 at slow_cold | model | all three, nominal devices | all four extracted | met |
| Logic setup, hold, routing | slack at least 0 ns, 0 violations | setup slack 19.63 ns (slow, set by the 20 ns bound on RST_N), hold slack 0.258 ns (fast, TEST_FREEZE through an inserted hold buffer to the D pin of count[0]), 0 routing violations | flow | slow and fast standard-cell libraries, 5% derate, on the routed layout with unscaled extracted wires | | met |

Both model figures are the model's, and density_error_db compares it with ngspice's .noise of the whole IP. The bench prints the reduction with the ideal reset beside the fitted one as a bound (9.02 dB at fast_hot, 9.56 at tt, 10.42 at slow_cold) and the share of the static parts in the buffer's flicker power (12.4%, 11.1% and 9.1%, against the architecture's 15%). The rest rate of the traps is fitted to the multistage reductions that the reference measured. The model, its parameters at each corner and its limits are in [doc/noise_model.md](doc/noise_model.md).

The supply rejection at slow_cold rose from 42.92 to 43.49 dB, above the 43.4 dB that the IP held with the bare mirror load, because R4 of the core grew to 16 units (design note Core: supply rejection through R4). The core alone still gives less than its 44 dB share there. The worst ripple draw changed from 3.96 mV (fast_hot, draw 14) to 4.39 mV (fast_hot, draw 3) with no change to the buffer, because the kit's mismatch is drawn device by device in netlist order and the drawn blocks brought other devices into the netlist, so every draw now holds other offsets. It stays within the architecture's 4.5 mV budget. The temperature coefficient rose from 59.89 to 60.81 ppm/C at slow_cold and 1.32 V.

rota, rota_buffer and rota_core give SIGNOFF PASS. The drawn blocks pass the kit's DRC with no error and match their schematics in LVS: the buffer on 58,900 um2, the core on 168,900 um2, its amplifier on 20,600 um2 and the start-up on 16,200 um2. The wiring of every pair net class of the buffer agrees within 0.42% between the four pairs (`make layout-wiring`), and the core's matching check finds Q1 and Q2, and the three PG sources, on one centroid (`make layout-matching`). The five planted faults are caught in the same CI run. The swapped start-up comparator is caught by the escape row (VREF 330.6 mV after 40 us in a run on the working tree, against 297 to 303 mV); in the CI run of adeae36 it was caught by the PSRR row (6.6 dB at slow_cold), which takes longer once the start-up never releases. The core amplifier's input pair drawn 16 um wide instead of 160 um, redrawn and extracted in the fault's copy, raises the output noise to 82.0 uV at fast_hot and is caught by the noise row. The freeze that no longer loads the count is caught by the logic testbench (19 failures). The NMOS body taps of the buffer drawn without their P+ implant are caught by the project's own rule script. A Q1 unit swapped with its Q2 neighbour is caught by the matching check (0.79 um between the centroids). One rotate run took 109 to 144 s of ngspice transient time (median 128 s), eight runs at a time on 8 cores in the same CI run.

That CI run took 21.1 minutes on 8 cores. With the swapped comparator caught by the escape row, the clean-clone CI run of c41a190 took 19.6 minutes, inside the budget of 20 minutes for the whole of `.ci/run`, and all three configurations ended in SIGNOFF PASS. Simulating the drawn blocks lengthened it from 16.3 minutes, and the merged fingers, KLU in the rotate bench, a shorter startup record and the drawn blocks' configurations run beside the whole IP's brought it back from 28.1 minutes (design note Benches: CI time once every block was drawn). Its 147 CPU-minutes come to about 75 minutes on 2 cores (not run), inside the 120-minute limit of one CI run.

Runs too long for CI are make targets. Their results (start-up over 16 mismatch draws at each corner, the corner crossings, the VOUT line test, tempco at nine points and the escape from the false state) are in [doc/characterisation.md](doc/characterisation.md).

The pins, the operating conditions, the rotation clock, the electrical characteristics with their curves and the production test are in the [datasheet](doc/datasheet.md). The design review table is in [doc/design_review.rst](doc/design_review.rst), and each design failure met on the way has a short note in [doc/notes](doc/notes). The layouts are described in [layout/README.md](layout/README.md).

## Running

On a fresh machine with the tools below, this command runs every bench of the whole IP at the typical corner on nominal devices and prints its figures:

    make typical

It runs as many benches at a time as the machine has cores (`TYPICAL_JOBS=N` sets fewer), prints a line as each bench ends and then the figures of every bench, and fails after all have run if any bench failed. The log and run folder of each bench are in build/typical/.

This command passes the tests. It builds the logic, the gm/ID tables, the four layouts and their simulation netlists, runs the unit tests, the own rule script on every layout and the matching check on the core, prints the open items, runs the three sign-off configurations whole and checks the pair wiring of the extracted buffer:

    make test

This command runs rota_ring through the stock OpenROAD flow to detailed routing in build/flow/ and prints the worst setup and hold slack over the slow and fast corners and the routing violations. It takes about one minute on two threads:

    make flow

This command draws the datasheet's curves into doc/ from the run folders of the last `signoff run` (build/signoff/rota, or another run given as `PLOT_RUN=FOLDER`). It reports each plot that it cannot draw, with the missing or garbled file, and fails after drawing the rest:

    make plots

`bash .ci/run` installs the Python packages of requirements.txt and then calls `make test`.

## Tools

| Tool | Use |
| --- | --- |
| signoff | The project's sign-off command. It runs the benches at every corner and mismatch sample and holds each figure to the limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | Every bench, with d_cosim for the logic |
| Icarus Verilog 13 | The logic in co-simulation and its testbench |
| IHP SG13G2 kit under $PDK_ROOT | Device models and standard cells |
| Python 3 with pytest, gdstk, numpy and matplotlib | The gm/ID tables, the noise model, the layout scripts and their checks, the post scripts, the datasheet plots and their tests |
| Magic, Netgen, KLayout | Extraction, LVS and DRC of the drawn blocks, run by signoff; the layout pictures |
| OpenROAD flow scripts under $FLOW_HOME, OpenROAD, Yosys with its built-in slang front end | Synthesis, placement, clock tree, routing and timing of rota_ring on the kit's standard cells |

## Folders

| Folder | Contents |
| --- | --- |
| spice/ | One subcircuit a file, rota_analog and rota_top, the d_cosim view of the logic, and units.py, which types the series resistor units of the core's schematic from its table |
| rtl/, tb/ | rota_ring and its self-checking testbench |
| benches/ | ngspice decks and their post scripts |
| model/ | gm/ID table builder, the noise model (noise.py), its reader of ngspice noise tables (spectra.py) and its bench (bench.py) |
| layout/ | The gdstk layout scripts of the four blocks, the writer of their simulation netlists, the own rule script (LU.b and wide-metal spacing), the core's matching check, the buffer's pair wiring script and the picture script, with a guide (layout/README.md) |
| flow/ | The flow settings (config.mk), constraints (rota_ring.sdc), track and global routing settings, the timing report and the run script of rota_ring |
| signoff/ | rota.toml (whole IP), rota_buffer.toml (drawn buffer), rota_core.toml (drawn core with its amplifier and start-up), rota_crossings.toml (crossing corners, for make targets), the copied limits (never edited) and the pending list |
| tests/ | Unit tests of the measurement code, the noise model, the flow's report reading and the plot script's readers, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | Datasheet with its curves and their plot script, noise model, characterisation, design review table, design notes |

## Open items

signoff/pending lists every row that is not met yet and every part that is not built yet, each with its reason. `make test` prints it before the sign-off runs. It is empty: every row of the specification is met and every block is drawn.
