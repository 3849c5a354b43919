# Logic: testbench failures with a clean exit

## What was seen

The logic testbench with the planted freeze fault printed 19 failures, yet `make logic-test` exited 0. The testbench also preset the count and the synchronizer at time zero, so the reset was never tried from the unknown state that the flops hold after power-up.

## Cause

vvp exits 0 after $finish whatever the testbench printed, and the make target ran vvp alone. The first version of the power-up reset test flagged every check as unknown, because Icarus 13 reports $isunknown of a concatenation that holds an element of a packed array as 1 even when every bit is known.

## Fix

The testbench ends in $fatal after any failure, and the make target also fails when the output lacks the line `failures = 0`. Three extra instances of rota_ring start with unknown flops: one is reset with the clock stopped, one between edges of a running clock, and one while TEST_FREEZE holds pair 3 from power-up. Each fails on any X or Z on EN, the count or the synchronizer from 1 ns after the reset is asserted, and expects pair 0 at once (the held pair while frozen), pair 0 through two rising edges after the release and pair 1 on the third. The watch tests each vector on its own. With the freeze fault applied to a copy, the testbench gives 19 failures and the make target exits with an error. Copies of rota_ring with the count's reset made synchronous, the synchronizer's reset made synchronous, or the count reset to pair 1 gave 13, 28 and 28 failures in the power-up test.

The sign-off bench first called the same target. With the freeze fault applied, its command then exited with an error, so signoff read no figure and the fault check found no row that went from pass to fail. The bench then called `make logic-count`, which printed the testbench's output and failed only when it held no count. signoff still read no figure, because the output held the FATAL line of $fatal, which it takes as an error. The testbench now skips $fatal when it is run with +count, which `make logic-count` passes, so the sign-off run prints `failures = 19` under the freeze fault and the logic_bench row fails on it. `make logic-test` runs without +count and keeps failing on any failure.
