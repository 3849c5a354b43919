# Buffer: supply rejection at slow_cold with a degenerated load

## Seen

With the degenerated mirror load the psrr bench gave 42.92 dB at slow_cold (whole IP, nominal devices, buffer extracted), against 43.64 dB with the bare load. The limit is 40 dB, so the row is met, but the buffer no longer holds the 43.4 dB that the IP had at its worst corner before. At tt and fast_hot the figure rose (44.21 and 47.33 dB against 43.4 and 45.2 dB).

## Cause

The core alone sets VREF to -49.45 dB at 10 kHz at slow_cold, so a buffer with no supply path of its own would give 43.43 dB. A probe of the buffer alone (ideal VREF, VREST and IB, schematic) gave -67.2 dB from the supply to OUT with the degenerated load and -76.9 dB with the bare one. The bias diode's NMOS copy (xmn_copy) has an output conductance of 0.79 uS at 2.1 uA, and its drain follows the supply, so every PMOS current of the buffer moves by about 36% per volt. DA then moves by that current times the diode impedance of the load (1/gm + R, 39 mV/V), while DB moves by the second stage's current over its gm (20 mV/V). With the bare load the two moved alike (15 and 17 mV/V) and the buffer took 0.2 dB off the core's figure. The degeneration adds R to the diode impedance only, so the two sides of the mirror see different drain voltages and the difference reaches the input.

## Attempts

Each was run with the psrr bench on the schematic at nominal devices, except the row as now, which is the CI run's figure on the extracted buffer.

| Change | slow_cold | tt | fast_hot |
| --- | --- | --- | --- |
| As now | 42.92 dB | 44.21 dB | 47.33 dB |
| Tails on an ideal bias of fixed VSG | 43.74 dB | not run | not run |
| Tails on a PMOS diode of their own, fed by a cascoded copy of IB | 43.74 dB | 44.89 dB | 43.21 dB |
| Every PMOS current from a cascoded copy of IB | 43.25 dB | 46.38 dB | 43.84 dB |
| IB mirror of 8 um by 8 um devices | 42.99 dB | not run | not run |
| Second stage 36 um or 24 um wide, load resistor 30 k, input pairs 60 um2 | 42.88 to 42.98 dB | not run | not run |
| Tails on their own cascoded line, its copy of IB 4.7 um wide | 45.19 dB | not run | not run |
| The same, with half the second stage's PMOS load on the tails' line | 43.61 dB | 45.50 dB | 43.56 dB |

The core's figure changes sign between slow_cold and fast_hot, so a buffer path that adds at one corner takes off at the other. A cascoded bias removes the buffer's own path (-75 to -81 dB) and leaves the IP at the core's figure, 43.25 dB at slow_cold. The version with every current cascoded takes its cascode bias from VBP, whose copy it cascodes, so the bias has a second state with no current. With the tails' copy 4.7 um wide instead of 4 um, the whole IP settled at VREF 299.04 mV instead of 300.93 mV at slow_cold, and the core's own rejection read -50.9 dB instead of -49.4 dB. The cause of that shift was not found, so the 45.19 and 43.61 dB of those two rows do not stand for the buffer alone. None of these versions was built.

## Fix

None is built. The figure stays open in signoff/pending. A supply-independent bias of the buffer, started from IB, removes the buffer's part, and the rest of the shortfall at slow_cold is the core's.
