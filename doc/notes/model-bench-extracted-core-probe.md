# Model: the buffer's bias read from a renumbered device

## What was seen

With the drawn core in rota.toml, the model bench stopped with "no such device or model name n.xdut.xcore.xm6.nsg13_lv_pmos".

## Cause

The bench read the current of the buffer's bias source from the device xm6 inside the core. The extracted netlist numbers its devices afresh, so that name no longer exists.

## Fix

The bench's own copy of rota_analog puts a 0 V source between the core's IB_BUF and the buffer's IB, and reads the bias from its branch current (2.018 uA at tt, as before). The core's inner devices are named nowhere else in a bench.
