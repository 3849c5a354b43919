# psrr bench: guess temperature at a crossing

## Seen

In `make crossings`, the psrr bench at slow_cold_high (ss, 1.32 V, -40 C) reached its operating point only through ngspice's transient fallback. VOUT read 597.73 mV against 601.53 mV from the tempco sweep at the same point, and PSRR read 44.7 dB.

## Cause

The operating-point guess of the whole IP infers its temperature from VDD (1.08 V at -40 C, 1.32 V at 85 C), because a parameter cannot read the simulated temperature. At a crossing with cold transistors at 1.32 V it guessed 85 C, so the core and buffer levels were far from the solution.

## Fix

The psrr bench sets `alterparam rota_op_temp=$temp` and resets before its operating point, so the guess follows the temperature that signoff simulates. At slow_cold_high the bench then converged by plain Newton, with VOUT 601.53 mV and PSRR 45.04 dB (`signoff sim signoff/rota_crossings.toml psrr --samples 0 --corner slow_cold_high,tt,fast_hot_low`, nominal devices, buffer extracted). The figures at tt, slow_cold and fast_hot stayed equal. The noise bench and the model bench still infer the temperature from VDD, which holds at the three corners where they run.
