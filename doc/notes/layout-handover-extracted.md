# Layout: hand-over spike grows after extraction

## Seen

A hand-over of the whole rota_buffer from pair 0 to pair 1 at tt on nominal devices moved the output by +2.01 mV and -0.39 mV on the extracted layout, against +0.24 mV and -0.40 mV on the schematic. The run used a scratch deck that is not part of the project: the handover bench's core stand-in, bias current, enable edges through sg13g2_buf_1 and 5 pF load, around the listed cell rota_buffer, run by `signoff sim` once with the schematic and once with the extracted netlist of signoff/rota_buffer.toml. With pair 0 frozen on, both netlists give 598.43 mV.

## Cause

This is not settled. The wiring adds 44 to 48 fF to each load ramp (gl0 to gl3), next to a ramp capacitor of about 70 fF, and 22 to 40 fF to each dump ramp (gd0 to gd3), which changes the timing of the crossfade. The pairs also differ: pairs 1 and 3 carry 14 to 21 fF more on gd, gin, grest, tailn, tailp and csrest than pairs 0 and 2, because their switches sit further from the driver outputs.

## Tried

Interleaving the switches of two pairs device by device brought the driver outputs of the four pairs closer together, but the spike grew to +1.95 mV and -2.57 mV, so the change was taken back. A fix most likely needs the ramp and delay capacitors of the drivers to be sized with the extracted wiring counted, which is a change of the schematic.
