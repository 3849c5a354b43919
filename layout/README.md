# Layout

Every analog block of rota is drawn: the buffer, the core, the core amplifier and the start-up. Each has a gdstk script that writes its GDS under build/layout/, and each GDS is checked by signoff (the kit's DRC, LVS and extraction) and by the project's own rule script. The core, its amplifier and the start-up share one way of wiring, the row router of layout/rota_core.py, and every script draws its devices with the buffer's device drawings.

## rota_buffer

The buffer is drawn by layout/rota_buffer.py, a gdstk script that writes build/layout/rota_buffer.gds. Every transistor, rppd resistor and MIM capacitor is drawn by the script itself, after the kit's own cells, and each net is wired on tracks that the script assigns. The cell measures 301.7 um by 195.2 um (58,900 um2).

![rota_buffer](../doc/rota_buffer_layout.png)

### Floorplan

Each pair has a tile of its own, which holds its input devices, its switches and its driver. The four tiles stand side by side above the amplifier, and tiles 1 to 3 are copies of tile 0 moved by one tile pitch (72.2 um), so every pair net of one pair has exactly the same shapes and neighbours as that of another. From the bottom up, the cell holds the following rows.

| Row | Contents |
| --- | --- |
| 1 | Miller capacitor, divider capacitors and the zero resistor |
| 2, 3 | Mirror load with its two degeneration resistors, second stage and its PMOS load, the divider resistors and the bias block |
| 4 | In each tile, the pair's input strips with a dummy at each end, and its gate and source rest switches |
| 5 | In each tile, the tail, steering and drain switches, the B side mirrored about the same axis as the input strips |
| 6 to 10 | In each tile, the pair's driver, its load and dump ramps mirrored on either side of the sense inverter |

The A and B input devices of a pair are split into two strips of eight fingers each, the second strip a mirror of the first, so that each side of the pair has half its fingers in each strip and both sides share a centroid. The driver is two rows away from the input strips, with the switch row between them. The load and dump ramps of a driver carry the same drawn length, and so do the two drains and the two gates of a pair: the script routes, pads the shorter net of each couple and routes again until they agree within 0.5 um.

### Wiring

Every terminal is led straight up on Metal2 (Metal4 for the capacitor plates) into the channel above its row, where its net has a Metal3 track. A net that reaches more than one row also has a vertical Metal4 spine. The spines of the nets that every tile shares (supplies, bias, DA, DB, FB, INP, VREST) run in a column on the left of the cell, and a VSS spine runs up every tile boundary, between the gate lines of neighbouring pairs. Every port is labelled in the top cell, on its spine or, for a net on one channel only, on its track.

The nets fall into classes, and the wiring keeps the classes apart, because the pair and driver nets swing at every hand-over and any charge that they couple into the first stage moves the output.

| Class | Nets |
| --- | --- |
| Supply | VDD, VSS |
| Drain | The drains of the input pairs |
| Ramp | The load and dump ramps (gl, gd) |
| Gate | The gates of the input pairs |
| Source | The common source and tail of each pair |
| Quiet | DA, DB, FB, INP, OUT, the Miller node and the two load degeneration nodes |
| Bias | VREST, VBP, IB |
| Driver bias | The driver bias lines |
| Driver | Every other net, including EN0 to EN3 |

In each channel the tracks are packed class by class, and a Metal3 track on VSS runs across the whole channel between two classes. Nets of one class whose extents do not meet share a track. A spine keeps 0.7 um from a spine of its own class and 3 um from a spine of another class (supplies excepted).

Each PMOS strip has its own NWell with a tap on its left end, and each NMOS strip has a substrate tap on its left end. A strip longer than 15 um also gets a tap row along its lower edge, to keep every diffusion within 20 um of a tie.

### Sizes

The sizes are held in the table SUBCIRCUITS at the top of layout/rota_buffer.py, one line for each device line of spice/rota_buffer.sp, in the same order. To follow a change of the schematic, you edit the matching line (w, l and ng of a transistor, w and l of a resistor or capacitor). A transistor's finger width is w over ng. A new device needs a new line in its subcircuit's table, and a new instance of a subcircuit needs a line with its nets.

### Commands

| Command | Result |
| --- | --- |
| `make layout` | Writes build/layout/rota_buffer.gds |
| `signoff run signoff/rota_buffer.toml --only drc,lvs,pex` | Kit DRC, LVS and extraction of the drawn cell |
| `make layout-rules` | Runs layout/rules.py on the drawn cell (LU.b and the wide-metal spacing) |
| `make layout-wiring` | Runs layout/wiring.py on the netlist of the last rota_buffer sign-off run and holds the wiring of each pair net class within 5% |
| `make layout-picture` | Redraws doc/rota_buffer_layout.png with KLayout ($PYTHON_EXE) |

### Results

These figures come from `signoff run signoff/rota_buffer.toml --only drc,lvs,pex`, `make layout-wiring` and `make layout-rules` on the drawn cell.

| Check | Result |
| --- | --- |
| DRC, kit deck | 0 errors (density and antenna rules not run) |
| LVS | 315 devices and 10 ports match (the simulation netlist, fingers merged) |
| Area | 58,900 um2 |
| Wiring capacitance, extracted | 3,469 fF in total, of which 2,240 fF on VSS and 537 fF on VDD |
| Wiring of each pair, extracted | Gate A 37.96 to 38.05 fF, gate B 34.24 to 34.35 fF, source 51.78 to 52.00 fF, tail 14.77 fF, drain A 21.55 to 21.58 fF, drain B 19.04 to 19.06 fF, within 0.42% of each other in every class |
| Wiring of the load and dump ramps, extracted | gl0 to gl3 26.13 fF, gd0 to gd3 25.38 fF |
| LU.b, own script | Farthest N+ from a substrate tie 8.0 um (limit 20 um) |
| Wide-metal spacing, own script | No violation |

## rota_core

The core is drawn by layout/rota_core.py, which reads the device lines of spice/rota_core.sp and the kit's own npn13G2 cell from sg13g2_pr.gds at build time (the cell is never committed). The rppd resistors, the PMOS sources and the MIM capacitors are drawn with the buffer's device drawings. The cell measures 429.2 um by 393.6 um (168,900 um2).

![rota_core](../doc/rota_core_layout.png)

### Floorplan

| Row | Contents |
| --- | --- |
| 1, 2 | C_REF as eight 70 by 70 um MIM units, and the 50 by 50 um rest capacitor |
| 3 | R1, both R2 strings, R3 and R4, 176 units of 1 by 5.275 um and one dummy in the middle, with a dummy at each end |
| 4 | The six degeneration resistors (39 units of 1 by 34.94 um) and the rest copy (35 units of 1 by 30.24 um), each group with a dummy at each end |
| 5 | The three bias sources xm4 to xm6, four fingers each |
| 6 to 8 | The three PG sources, 11 units of two fingers each, one unit of each source in every column, with a dummy unit on VDD at each end of a row |
| 9 | The HBT array, 9 by 9 units with a ring of 40 dummies |

Every resistor is a string of straight units of one width, typed into the schematic by spice/units.py. The units of a row are ordered so that every string has its first moment about the row's centre at zero, and so its centroid on the centre: the units are first spread evenly and then nearby units are swapped, by a seeded search, until every moment is zero. A row of even length with a string of odd count gets a dummy in its middle, because it cannot balance otherwise. R1, R2, R3 and R4 share one unit, so the ratios that set VREF and its slope are unit counts (R3/R2 = 19/66, R3/R1 = 19/9).

The PG source grid has three rows of 11 columns. Each column holds one unit of each source, so the three share an x centroid, and each source has as many units in the top row as in the bottom row, so they share a y centroid. With 11 columns no mirror-symmetric grid can do both. Every PG unit is a reference to one cell, rota_core_source, so that the matching check can find it.

In the HBT array Q1 takes nine sites symmetric about both axes (the centre, four on the diagonals two sites out and four on the axes three sites out), and Q2 takes the other 72. The kit's cells abut on their substrate rings, which form one grid of ties, contacted under a VSS line in every row. In each unit, base and collector are joined on Metal3 and taken to the line of their net on Metal4, and the emitter is taken down to the VSS line. The rows join on Metal5 over the left dummy column.

### Wiring

The wiring follows the buffer's: every terminal is led up on Metal2 into a Metal3 track in the channel above its row, and a net that reaches more than one row has a Metal4 spine. The spines avoid the HBT array. Every net of the resistor row, and VA, VB, NQ2, NREF and VREF, has a 1.5 um track and spine, because each string is linked across the whole row (about 370 um whatever its unit count). On 0.2 um of Metal3 that was about 165 ohm for each string, 1.3% of R1. With 1.5 um it is about 22 ohm, and NQ2 carries about 26 ohm more. The diode lines of the array are 0.45 um wide and their Metal5 joins 1 um wide.

### Simulation netlist

signoff's extraction is C only. Every bench simulates each drawn block through build/layout/CELL_sim.spice, which layout/simulation_netlist.py writes from Magic's netlist (`make layout`). For every block it merges the parallel fingers of each device into one device with ng, as LVS does, and leaves out the shorted dummies. For the core it also leaves out the 40 shorted dummy HBTs, which stall every operating point, puts the schematic's selft=0 on the other 81 units, and merges into VSS the floating net that Magic writes for the body of every rppd unit. The buffer and the start-up keep their floating bodies. The design notes Core: shorted dummy HBTs stall the operating point, Core: floating resistor bodies slow every time step and Benches: CI time once every block was drawn give the reasons and the runs. signoff checks each netlist against the schematic and against Magic's capacitance in every run.

The wire resistance is not in the netlist. A schematic trial with the estimated resistances above in series with each string (48 ohm on R1, 22 ohm on the others) lowered the box coefficient of the core_tempco bench by 4.8 ppm/C at tt and 1.2 V and by 4.4 ppm/C at slow_cold and 1.32 V, so the signed-off figures are the higher ones. Magic's rc extraction of the core held resistors of 0.6 to 170 MOhm inside VA, VB, NREF and VSS, which no drawn wire has, so it is not used.

### Matching check

layout/matching.py reads the core's GDS back, finds the nets from the drawn metal and vias and the port labels, and groups the HBT units by the net of their collector and the PG units by the net of their drain. It prints the distance between the centroids of Q1 and Q2 and the largest distance between the centroids of the three PG sources, and fails when either exceeds 0.1 um, about a sixtieth of the HBT pitch. One Q1 unit swapped with its Q2 neighbour moves the centroids 0.79 um apart. It exits with 2 when the GDS is missing or cannot be read, or when the groups are not as drawn (for example a unit wired to no diode net). The resistor rows are not checked by it.

    python3 layout/matching.py build/layout/rota_core.gds

### Commands

| Command | Result |
| --- | --- |
| `make layout` | Writes the GDS of every block and the simulation netlists of the core, its amplifier and the start-up |
| `signoff run signoff/rota_core.toml --only drc,lvs,pex` | Kit DRC, LVS and extraction of the core, its amplifier and the start-up |
| `make layout-matching` | Runs layout/matching.py on the drawn core |
| `make layout-rules` | Runs layout/rules.py on every drawn cell |
| `make layout-picture` | Redraws the picture of every drawn cell in doc/ |

### Results

These figures come from the rota_core.toml run of the CI run of commit adeae36, `make layout-matching` and `make layout-rules`.

| Check | rota_core | rota_core_amp | rota_startup |
| --- | --- | --- | --- |
| DRC, kit deck | no violation | no violation | no violation |
| LVS of the simulation netlist | 346 devices and 9 ports match | 15 devices and 6 ports match | 78 devices and 4 ports match |
| Area | 168,900 um2 | 20,600 um2 | 16,200 um2 |
| Wiring capacitance of the simulation netlist | 2,723 fF | 981 fF | 1,089 fF |
| LU.b, own script | farthest N+ 2.11 um from a tie | 5.94 um | 3.52 um |
| Wide-metal spacing, own script | no violation | no violation | no violation |
| Centroid distances, matching check | Q1 to Q2 0.000 um, PG sources 0.000 um | | |

## rota_core_amp

The core amplifier is drawn by layout/rota_core_amp.py, which reads spice/rota_core_amp.sp. The cell measures 116.7 um by 176.8 um (20,628 um2). From the bottom up, it holds the following rows.

| Row | Contents |
| --- | --- |
| 1 | The Miller capacitor as two 44.5 by 89 um plates in parallel, because MIM.g limits the area of one MIM, and the two zero-resistor units between dummies |
| 2 | The load degeneration units in the order xrl3, xrl4, xrl4, xrl3 between dummies, the mirror load in the same order as four-finger units, and the second stage |
| 3 to 6 | The input pair in strips of two fingers, one finger of each side a strip, with a dummy at each end of every row |
| 7 | The tail, the bias diode and the second stage's current source |

Rows 5 and 6 repeat rows 3 and 4 turned by half a turn, so that xm1 and xm2 share one centroid. Every NMOS strip has a substrate tap on its left end and every PMOS strip an NWell tap of its own.

![rota_core_amp](../doc/rota_core_amp_layout.png)

## rota_startup

The start-up is drawn by layout/rota_startup.py, which reads spice/rota_startup.sp. The cell measures 98.6 um by 164.4 um (16,206 um2). From the bottom up, it holds the following rows.

| Row | Contents |
| --- | --- |
| 1 | The 26 um MIM capacitor on INJ and the four npn13G2 units of NQB, side by side on their abutted substrate rings |
| 2 | The 52 rppd units of R_SB, R_P and R_B, 0.5 um wide and about 93.3 um long |
| 3 | The NMOS devices: the bias mirror, the release devices, the injectors and the comparator pair |
| 4 | The PMOS devices: the replica source on PG, the PG mirrors, the release switch and the comparator load |
| 5 | The weak pull-up stack |

All four HBT units are active, each wired like a unit of the core's array. A device narrower than a contact (0.15, 0.2 and 0.25 um) is drawn w wide under its gate, and its diffusion widens to 0.3 um around each contact, 0.1 um clear of the gate. The six devices of the weak stack share one diffusion, and their inner nodes carry no contact. The simulation netlist keeps the floating resistor bodies that Magic writes (design note Layout: the start-up's resistor bodies hold most of its capacitance).

![rota_startup](../doc/rota_startup_layout.png)

## Own rule script

layout/rules.py reads a GDS, flattens its top cell and measures two of the kit's rules. LU.b requires every N+ area outside an NWell to lie within 20 um of a substrate tie (P+ diffusion outside an NWell with a contact). The wide-metal rules are listed below.

| Rule | Layer | Line width above | Parallel run above | Least space |
| --- | --- | --- | --- | --- |
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

The wide parts of a line are found by shrinking and regrowing it by half the width, and each of their edges is held against the facing edges of other shapes on the layer. Only Manhattan edges are measured, and the script prints how many others it met. The script exits with 1 on a violation and with 2 when the GDS is missing, cannot be read or holds no shapes.

    python3 layout/rules.py build/layout/rota_buffer.gds

The tests in tests/test_rules.py write their own small GDS cases.

## Pair wiring script

layout/wiring.py reads a flat extracted netlist and adds up the capacitors on each net, a coupling capacitor counting on both of its nets. For each class of pair net (gate A, gate B, source, tail, drain A, drain B, load ramp, dump ramp) it prints the four pairs' wiring and the spread, the largest over the smallest less one. It exits with 1 when a spread exceeds 5%, and with 2 when the netlist is missing, holds an unreadable line or no capacitor, or a pair net carries none.

    python3 layout/wiring.py build/signoff/rota_buffer/netlists/rota_buffer.spice

The tests in tests/test_wiring.py change one line of tests/cases/wiring/balanced.spice at a time.
