# Buffer: operating point without its own nodeset

## Seen

The extracted netlist of a drawn cell replaces its whole subcircuit text, so the nodeset at the end of spice/rota_buffer.sp will be lost once the buffer is drawn. Without it, the buffer alone (frozen on pair 0, VREF through R3, VREST through its resistor, IB from an ideal 2 uA source, EN from ideal sources, tt) does not converge by plain Newton, and ngspice goes on to gmin stepping, which completes. The whole IP needs plain Newton, because the core converges only that way (see Buffer: operating point of the whole IP).

## Cause

Plain Newton with the kit's MOS models fails on a chain of four or more static gates from a start at zero. Two plain inverters converge and four do not. One delay stage (two starved inverters and two inverters) fails, and so does one whole driver with its bias block, while the bias block, a single starved inverter, a ramp driver, the sense inverter, the NAND and the NOR each converge on their own. More iterations (itl1 = 2000), a larger gmin and looser tolerances do not help. A shunt of 1 GOhm on every node (rshunt) lets the inverter chain and the delay stage converge, but not a whole driver.

## Guidance that converges

These nodesets were tried on the buffer alone at tt, on the netlist without its own nodeset:

| Nodes held | Plain Newton |
| --- | --- |
| none, or OUT and FB alone | fails |
| OUT, FB, DA, DB, VBP, VBN_DRIVER, VBP_DRIVER (loop and bias) | fails |
| loop and bias, and the seven outputs of every driver | fails |
| the seven outputs and d1, d1b, d3, d3b of every driver, no loop nodes | fails |
| loop and bias, and d1, d1b, d3, d3b of every driver | fails |
| loop and bias, the seven driver outputs, and d1 and d3 of every driver | fails |
| loop and bias, the seven driver outputs, and d1, d1b, d3, d3b of every driver | converges |

A bench can therefore reach the running state by plain Newton only with 51 nets held, 44 of them inside the drivers. That is too many to label in the layout, so the nodeset stays in the netlist for now. The way out is in the driver itself: fewer static gates in a row between nets that a bench can hold, or a driver whose DC state follows EN through at most three gates.

## Benches today

With the nodeset still in the netlist, these benches of the buffer reach their operating point as follows (schematic, nominal devices):

| Bench | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| handover, listed cell | plain Newton | gmin stepping | plain Newton |
| buffer_step, listed cell | plain Newton | gmin stepping | plain Newton |
| buffer_rotate, listed cell | plain Newton | gmin stepping | plain Newton |
| handover_tail, inner blocks | gmin stepping | gmin stepping | gmin stepping |
| buffer_loop, inner blocks | gmin stepping | gmin stepping | gmin stepping |
| rotate, whole IP with logic | transient operating point | transient operating point | not checked |

The two benches built from the inner blocks do not see the nodeset of rota_buffer at all. The rotate bench takes its operating point with every EN low, before the logic has run.
