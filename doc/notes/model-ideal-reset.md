# Model: the ideal reset overstates the reduction

## What was seen

Run in the configuration of Section IV of K. Jainwal, M. Sarkar and K. Shah, "Analysis and Validation of Low-Frequency Noise Reduction in MOSFET Circuits Using Variable Duty Cycle Switched Biasing" (n stages, T = 1 ms, T_on = T/n, flicker power over 10 to 40 Hz against one device always on), the model with its ideal reset predicted 15.23 dB for 2 stages and 20.00 dB for 6 stages. The reference measured 5.9 and 12.3 dB. The stretch row was judged on the ideal reset, so its figure had no measurement behind it.

## Cause

The ideal reset empties every trap at the start of each rest. Section V of the reference names slow traps that keep their state at rest as one reason for its own gap between theory and measurement, and Eq. 6 gives such a trap an emission rate at rest of m times its emission rate while on.

## Fix

One rest speedup for every trap, fitted by least squares in dB to the two measured reductions. The fit gives 2.62, with residuals of -1.34 dB for 2 stages and +0.78 dB for 6 stages, and it is the model's default. The stretch row is judged on the fitted rest, and the bench prints the ideal reset beside it as a bound. At tt the buffer's figure falls from 2.00 dB with the ideal reset to 1.77 dB with the fitted rest (bench model, buffer extracted), because the static parts already dominate. The fit and its limits are in the noise model document.
