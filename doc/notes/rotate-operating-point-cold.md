# Rotate testbench: no operating point at slow_cold

## What was seen

With the transient fallback switched off and the buffer guided into its running state, the rotate testbench found its operating point by plain Newton at tt (nominal and both mismatch samples tried), but not at slow_cold. There, plain Newton, gmin stepping and source stepping all failed in every one of the 16 mismatch samples and on nominal devices, on the extracted buffer.

## Cause

The buffer's own guidance was not at fault. In sample 1 at slow_cold every guided net lay within 20 mV of the state found after 2.4 us of a run from the transient operating point. The same run's 487 node voltages, given as a nodeset, let plain Newton converge, and so did their 31 nets outside rota_analog alone. The analog nets alone did not. The kit's tie cells and the input and output buffer cells of rota_top form chains of static gates, which, like the buffer's drivers, do not converge from a start at zero at the slow cold corner.

Note also that signoff rewrites an inner net of an extracted cell only when the testbench places that cell itself. The buffer sits inside rota_analog here, so the testbench must name its flat nets (xdriver0_d1) and cannot run on the schematic as written.

## Fix

The testbench now also guides the clock, reset and test pins, the inner nets of the input and output cells and EN1 to EN3 to their levels at the start (every input low, EN0 held high). The tie cells' middle nets rest at a leakage balance and are left out. Every one of the 16 samples at slow_cold then converged by plain Newton.
