# Benches: the flow fails routing under a parallel make

## What was seen

With `make test` running the unit tests and the layout checks beside the sign-off runs through `make -j 2`, the flow bench of rota.toml failed: "make route failed with status 2". The three rows of the routed logic then gave no value and rota ended in SIGNOFF FAIL, while every other row passed.

## Cause

The flow script runs the stock flow's own make, which inherited the jobserver and the -j of the outer make through MAKEFLAGS.

## Fix

`make test` runs its steps in sequence again. Only the two sign-off configurations of the drawn blocks run beside the whole IP's, started from the shell of the signoff target, where no jobserver is passed on.
