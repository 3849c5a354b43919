# rota_buffer layout

The buffer is drawn by layout/rota_buffer.py, a gdstk script that writes build/layout/rota_buffer.gds. Every transistor, rppd resistor and MIM capacitor is drawn by the script itself, after the kit's own cells, and each net is wired on tracks that the script assigns. The cell measures 274.9 um by 251.4 um (69,113 um2).

![rota_buffer](../doc/rota_buffer_layout.png)

## Floorplan

The cell is built of rows, each with a routing channel above it. From the bottom up, the rows hold the following parts.

| Row | Contents |
| --- | --- |
| 1 | Miller capacitor, divider capacitors and the zero resistor |
| 2, 3 | Mirror load, second stage and its PMOS load, the divider resistors laid along the row, and the bias block |
| 4 | Driver of pair 1 |
| 5 | Tail, steering, gate, rest and drain switches of pair 1 |
| 6 | Driver of pair 0 |
| 7 | Switches of pair 0 |
| 8, 9 | Input array of the four pairs |
| 10 | Switches of pair 2 |
| 11 | Driver of pair 2 |
| 12 | Switches of pair 3 |
| 13 | Driver of pair 3 |

Each pair's switches sit in a row of their own next to the row of their driver, and every driver row has the same order, with its output stages on the left above or below the switches. The route from a driver's outputs to its switches is therefore the same for all four pairs, and it crosses one row only. This matters most for the load and dump ramps (gl and gd), whose rising edges must match between the outgoing and the incoming pair during the crossfade. In a driver row the load ramp sits beside the sense inverter on its output and each NAND beside its ramp, so that the two ramps of a driver carry about the same wiring.

The input array holds the eight input devices of the four pairs as strips of six fingers, three of xma and three of xmb. The lower row places pairs 0, 1, 2 and 3 from the left, and the upper row places them in reverse, with each strip mirrored. Each pair's A and B devices therefore share a centroid, and the four pairs share the centre of the array. Each strip has its own NWell, tied to its pair's common source, because the input devices have their bulks on that node. A dummy strip with every terminal on the common source sits at each end of both rows.

## Wiring

Every terminal is led straight up on Metal2 (Metal4 for the capacitor plates) into the channel above its row, where its net has a Metal3 track. A net that reaches more than one row also has a vertical Metal4 spine, placed where it adds the least track and clear of other spines and of the capacitor straps. Every port is labelled in the top cell, on its spine or, for a net on one channel only, on its track.

The nets fall into classes, and the wiring keeps the classes apart, because the pair and driver nets swing at every hand-over and any charge that they couple into the first stage moves the output.

| Class | Nets |
| --- | --- |
| Supply | VDD, VSS |
| Quiet | DA, DB, FB, INP, OUT and the Miller node |
| Bias | VREST, VBP, IB |
| Gate | The gates of the input pairs |
| Pair 0 to 3 | The common source, tail and drains of one pair |
| Driver | Every other net, including the driver bias lines and EN0 to EN3 |

In each channel the tracks are packed class by class, and a Metal3 track on VSS runs across the whole channel between two classes. Nets of one class whose extents do not meet share a track. A spine keeps 0.7 um from a spine of its own class and 3 um from a spine of another class (supplies excepted). The shield tracks join the VSS spine, which runs through every channel.

Each PMOS strip has its own NWell with a tap on its left end, and each NMOS strip has a substrate tap on its left end. A strip longer than 15 um also gets a tap row along its lower edge, to keep every diffusion within 20 um of a tie.

## Sizes

The sizes are held in the table SUBCIRCUITS at the top of layout/rota_buffer.py, one line for each device line of spice/rota_buffer.sp, in the same order. To follow a change of the schematic, you edit the matching line (w, l and ng of a transistor, w and l of a resistor or capacitor). A transistor's finger width is w over ng. A new device needs a new line in its subcircuit's table, and a new instance of a subcircuit needs a line with its nets.

## Commands

| Command | Result |
| --- | --- |
| `make layout` | Writes build/layout/rota_buffer.gds |
| `signoff run signoff/rota_buffer.toml --only drc,lvs,pex` | Kit DRC, LVS and extraction of the drawn cell |
| `make layout-rules` | Runs layout/rules.py on the drawn cell (LU.b and the wide-metal spacing) |
| `make layout-picture` | Redraws doc/rota_buffer_layout.png with KLayout ($PYTHON_EXE) |

## Results

These figures come from `signoff run signoff/rota_buffer.toml --only drc,lvs,pex` and `make layout-rules` on the drawn cell.

| Check | Result |
| --- | --- |
| DRC, kit deck | 0 errors (density and antenna rules not run) |
| LVS | 313 devices and 10 ports match |
| Area | 69,113 um2 |
| Wiring capacitance, extracted | 3,169 fF in total, of which 1,591 fF on VSS and 583 fF on VDD |
| Wiring of the load and dump ramps, extracted | gl0 to gl3 23.9 to 25.5 fF, gd0 to gd3 21.3 to 24.4 fF |
| LU.b, own script | Farthest N+ from a substrate tie 6.6 um (limit 20 um) |
| Wide-metal spacing, own script | No violation |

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
