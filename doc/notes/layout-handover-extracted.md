# Layout: hand-over spike grows after extraction

## Seen

A hand-over of the whole rota_buffer from pair 0 to pair 1 at tt on nominal devices moved the output by +2.01 mV and -0.39 mV on the extracted layout, against +0.24 mV and -0.40 mV on the schematic. The run used a scratch deck that is not part of the project: the handover bench's core stand-in, bias current, enable edges through sg13g2_buf_1 and 5 pF load, around the listed cell rota_buffer, run by `signoff sim` once with the schematic and once with the extracted netlist of signoff/rota_buffer.toml. With pair 0 frozen on, both netlists give 598.43 mV.

## Cause

This is not settled. Runs of the same deck on copies of the extracted netlist with some wiring capacitors taken out point at the analog nodes of the pairs rather than at the drivers.

| Wiring taken out | Output step, up and down |
| --- | --- |
| None | +2.01 mV, -0.39 mV |
| gl0 to gl3 and gd0 to gd3 | +1.73 mV, -0.53 mV |
| pda, pdb, DA and DB | +1.20 mV, -0.69 mV |
| source, tail, gatea, gateb, FB, INP and VREST | +1.14 mV, -0.50 mV |
| Every pair node, DA, DB, FB, OUT, VBP, INP and VREST | +0.63 mV, -0.49 mV |

The common source of each pair carries 44 to 59 fF of wiring and each pair drain 26 to 43 fF, because the input array and the switches sit in different rows and meet through spines and tracks. The incoming pair's source and drains must charge that wiring at each hand-over. The wiring of the driver outputs also differs between pairs: pairs 1 and 3 carry 14 to 21 fF more on gd, gin, grest, tailn, tailp and csrest than pairs 0 and 2, because their switches sit further from the driver outputs.

## Tried

Interleaving the switches of two pairs device by device brought the driver outputs of the four pairs closer together, but the spike grew to +1.95 mV and -2.57 mV, so the change was taken back. A fix most likely needs the drain and source switches drawn inside the input array, next to the strips of their own pair, so that the pair nodes stay short.

A second cut placed each pair's switches in rows directly under and over its own strips of the input array. It passed the kit's DRC and LVS (60,831 um2), and it cut the wiring of the common sources to 37 to 46 fF and of the pair drains to 22 to 30 fF, 2,995 fF in all. The handover bench on the extracted netlist at tt on nominal devices still gave a larger spike, 2.48 mV against 1.93 mV for the first cut (`signoff sim signoff/rota.toml handover --corner tt --samples 0`, both with the layout key of the main configuration), so the second cut was not kept. The spike therefore depends on more than the total wiring of the pair nodes, and the balance between the incoming and the outgoing pair's wiring is the next thing to measure.
