# Benches: CI time once every block was drawn

## What was seen

With the core, its amplifier and the start-up drawn and every bench of rota.toml on their extractions, `.ci/run` on a clean clone took 28.1 minutes on 8 cores (194 CPU-minutes) against 16.3 minutes before. One rotate run of the CI took 144 to 214 s (median 169 s), against 75 to 96 s (median 85.6 s).

## Cause

Most of each run is spent evaluating devices: 74 of the 89 s of a rotate run at tt with the schematics of the core, its amplifier and the start-up. Magic writes every finger as a device of its own, so the extraction held 78 PSP instances for the core's six sources, 105 for the amplifier's 12 devices and 375 for the buffer's 275, where the schematics have one device with ng each. The resistors recast as series units add about 300 rppd instances on their own. The startup bench, 40 us long, started only after the 48 rotate runs, and the two configurations of the drawn blocks ran after the whole IP's.

## Fix

layout/simulation_netlist.py merges the parallel fingers of each device into one with ng, as LVS does, for every drawn block. Run three at a time at tt, a rotate run took 137 s with the fingers split, 105 s merged and 89 s on the schematics. The rotate bench factors its matrix with KLU, which gave the same VOUT and ripple at tt and took a quarter less time, and all 48 operating points of the mismatch run converged with it. The startup bench ends at 25 us, which still holds the start-up to 24 us (15.44 us at slow_cold). `make signoff` runs rota_buffer.toml and rota_core.toml beside rota.toml.

The merge is not exact for the kit's PSP model: the buffer's hand-over spike at tt was 0.547 mV with Magic's fingers and 0.493 mV merged (handover bench), while leaving out the shorted dummies alone changed nothing. The psrr bench moved by at most 0.012 dB.
