# Temperature sweep with the extracted buffer

## What was seen

Once the buffer was simulated from its extracted netlist, which carries no nodeset, the tempco bench gave no figure at six of its nine points (nominal devices, sweeps outward from the corner temperature):

| Corner | 1.08 V | 1.2 V | 1.32 V |
| --- | --- | --- | --- |
| tt | sweeps start apart | sweeps start apart | sweeps start apart |
| slow_cold | step near -35 C | step near -35 C | step near -35 C |
| fast_hot | 18.31 ppm/C | 12.28 ppm/C | 11.77 ppm/C |

At tt the downward sweep began at 666 to 690 mV of VOUT and then ran 11 to 14 mV below the upward sweep down to -40 C. At slow_cold the first point at -40 C lay 3.9 mV below the rest of the curve (596.1 mV against 599.96 mV).

## Cause

Plain Newton from the nodeset of rota_analog failed at every point, because the buffer's driver logic no longer had a guess (see the design note Buffer: operating point without its own nodeset). Gmin stepping then failed too. At tt, source stepping completed once and reached the false state of the core. At slow_cold, source stepping failed and the transient fallback, which stops after 10 us, left VREF about 1.9 mV short of its DC value. A DC sweep starts afresh at its first point, so the operating point that the bench had checked did not carry over.

Note that the continuation from an inexact start can also land on a second solution. At slow_cold and 1.32 V, two sweeps from one transient start at 27 C gave 603.30 mV at 24.3 C and 602.55 mV at 29.3 C, which is 0.75 mV apart. The nodes that differed most were the inner nodes of off stacks in the drivers, and VREF moved by 0.55 mV between the two. Which device couples them to VREF was not found.

## Fix

The bench now holds the buffer's extracted nets with the nodeset that the buffer's netlist used to carry. Its analog nodes sit at their 27 C values, with the bias nodes taken from VDD. The bench checks the state at 27 C with a one-point sweep, resets, and sweeps from 27 C down to -40 C, then resets again and sweeps from 27 C up to 85 C. Plain Newton now converges at all nine points, and every sweep is smooth. The worst point was 36.69 ppm/C at slow_cold and 1.32 V. The three fast_hot points, the only ones that gave a figure before, moved by at most 0.15 ppm/C (18.31 to 18.16 ppm/C at 1.08 V). After the change of R4 in the design note Core: supply rejection at fast_hot_low, the worst point is 35.68 ppm/C at the same corner.

Three other attempts did not work:

| Attempt | Result |
| --- | --- |
| Transient fallback of 40 us (ngspice optran) | The two sweeps at slow_cold and 1.32 V still split by 0.75 mV |
| Transient fallback alone, without Newton, gmin or source stepping | Stopped with timestep too small in an npn13G2 unit at slow_cold |
| A 1 GOhm shunt on every node (rshunt) | Gmin stepping reached VREF of 303.6 mV, and the sweep fell to the zero-current state at -38 C |

The nodeset uses the extracted net names (xpair0_source rather than xpair0.source), so the bench needs the drawn buffer.
