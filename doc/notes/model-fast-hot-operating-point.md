# Model: slow operating point of the whole IP at fast_hot

## What was seen

One model run took 8 s of CPU at tt and 13 s at slow_cold, but 45 to 53 s at fast_hot. The log of ip.sp shows that at fast_hot every operating point of the whole IP fails dynamic and true gmin stepping and then converges by source stepping. The deck solves the operating point three times, once for its checks and once for each .noise sweep, because ngspice solves it again before every small-signal analysis. The noise bench shows the same fallback at fast_hot (22 to 40 s for one run).

## Cause

Not found. Among the nets that rota_analog guides, only xcore.nref sits far from its guess at fast_hot (0.528 V against 0.662 V), and it sits at 0.528 V at all three corners, since R4 was shortened. Setting its guess to 0.528 V alone did not avoid the fallback, so other nets of the extracted buffer that have no guess are the likely cause.

## Fix

None. The run stays within the model's budget of 2 minutes, and the figures are those of the converged operating point, which the deck checks. The stale guess on xcore.nref was left as it is, because it did not change the run time and every frozen bench depends on that guidance.
