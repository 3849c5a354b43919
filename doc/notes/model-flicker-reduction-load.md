# Model: flicker reduction held by the mirror load

## What was seen

The model bench gave a flicker reduction of 2.05 dB at tt, 2.16 dB at slow_cold and 1.99 dB at fast_hot (bench model, buffer extracted, model figure), against the stretch goal of 6 dB. The row is a stretch row, so it is printed and gates nothing.

## Cause

Only the input pairs rotate. The split of the frozen buffer's .noise by device shows that the input pair makes 37 to 39% of the buffer's input-referred flicker power. The mirror load (12 um by 1 um a side at 3 uA) makes nearly all the rest, and the divider and the other devices under 1%.

| Part, input-referred flicker at 1 Hz | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Input pair (nV/rtHz) | 4222 | 3788 | 4490 |
| Mirror load (nV/rtHz) | 5409 | 4687 | 5853 |

With four pairs on for 1 us each, the model takes the pairs' own flicker about 40 dB lower over 10 to 40 Hz. What stays is the load's flicker, so the reduction cannot exceed 10 log(1/(1 - 0.38)), about 2.1 dB. The figure barely depends on the trap model. With slow traps that keep their state at rest (`rest_speedup` of 10) it is 1.97 dB at tt, and two or six pairs at 1 MHz give the same 2.05 dB.

## Fix

The mirror load is now degenerated. Each side is 36 um by 1.25 um in four fingers over half a divider unit of rppd (w=0.5u l=28.75u, about 15 k, 45 mV at 3 uA), which divides the load's flicker and offset currents by 2.2 to 2.8. The second stage is 72 um by 1 um, so that its gate sits within 8 mV of DA at every corner. The input pairs grew from 60 um2 to 80 um2 a device, for the offset steps between pairs. The candidates below were run on the schematic of the buffer with nominal devices, with the model bench grouping the devices by what rotation does to them and the rest fitted to the reference.

| Mirror load | Second stage | Input pair | Phase margin, worst | Overshoot, worst | Hand-over tail, worst | Static share, worst | Reduction, fitted, worst |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 12 um by 1 um, bare (before) | 144 um by 1 um | 60 um by 1 um | 78.5 deg | 8.8% (extracted) | 9.66% | about 65% | 1.63 dB |
| 6 um by 8 um, bare | 24 um by 2 um | 60 um by 1 um | 58.9 deg | 30.9% | 10.04% | not run | not run |
| 6 um by 8 um, bare, zero resistor 10.4 k | 24 um by 2 um | 60 um by 1 um | 68.3 deg | not run | not run | not run | not run |
| 12 um by 1 um over 30 k | 20 um by 1 um | 60 um by 1 um | 71.1 deg | 16.3% | 9.39% | 14.6% | 6.50 dB |
| 24 um by 2 um over 30 k | 20 um by 1 um | 60 um by 1 um | 66.9 deg | 21.3% | 9.47% | not run | not run |
| 18 um by 1.5 um over 30 k | 20 um by 1 um | 60 um by 1 um | 69.2 deg | 18.9% | 9.42% | 7.9% | 7.87 dB |
| 15 um by 1.25 um over 30 k | 20 um by 1 um | 60 um by 1 um | 70.2 deg | 17.6% | 9.41% | 10.4% | 7.30 dB |
| 36 um by 1.25 um over 15 k | 72 um by 1 um | 60 um by 1 um | 74.0 deg | 11.1% | 9.58% | 10.8% | 7.22 dB |
| 36 um by 1.25 um over 15 k, as now | 72 um by 1 um | 80 um by 1 um | 72.3 deg | 14.7% | 9.71% | 12.4% | 6.89 dB |

The bare load at a low gm/ID puts 96 um2 of gate on DA, whose pole cut the phase margin and tripled the hand-over spike at fast_hot (3.07 mV against 0.72 mV with degeneration). The loads over 30 k lifted DA by about 0.1 V, which took the load switches out of saturation in mid-crossfade, as the design note Buffer: load switches lose saturation over a degenerated load records. The wide load over 15 k keeps DA within 12 mV of its level with the bare load. The whole-IP figures of the final design are in the README.
