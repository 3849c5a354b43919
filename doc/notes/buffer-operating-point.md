# Buffer: operating point of the whole IP

## Seen

The operating point of the whole IP, frozen on pair 0, did not converge at tt and slow_cold in the noise and psrr testbenches. Newton failed, gmin and source stepping failed, and ngspice fell back to a transient operating point, after which .noise stopped with "Too many iterations without convergence".

## Cause

The core with its start-up and amplifier converges only by plain Newton from its nodeset, because its release hysteresis defeats every stepping method (gmin and source stepping fail on the core alone). The whole IP therefore converges only if the buffer converges by plain Newton in the same solve, and it does not. Two parts of the buffer fail from a start at zero. The first is the feedback loop through the divider, the active pair, the mirror and the second stage. The second is the driver logic, where four or more cascaded gates already fail with the kit's MOS models (a chain of four plain inverters needs gmin stepping on its own). Stepping then has to carry the core, and fails.

## Fix

A nodeset on the buffer's nets guides it to the state after reset, pair 0 on and pairs 1 to 3 at rest. It sat in the buffer's netlist at first and now sits in rota_analog and in the benches that instantiate the buffer, because the extracted netlist drops a nodeset inside the cell (see Buffer: operating point guidance). It covers the loop nodes, the pair nodes and every logic node of the drivers. In rota_analog its analog levels follow temperature and supply in the same form as the core's nodeset. Inner nodes that rest at a leakage balance (stacked gates, starve devices) are left out, because their level is not known ahead. The nodeset only guides the first Newton iteration and has no effect on a transient. If you change a driver or a pair, regenerate the logic part of the nodeset from an operating point of the buffer frozen on pair 0.

| Corner | noise and psrr operating point | vn_uv | psrr_db |
| --- | --- | --- | --- |
| tt | direct, no stepping | 65.5 | 41.4 |
| slow_cold | direct, no stepping | 58.0 | 52.7 |
| fast_hot | gmin fails, source stepping completes | 71.0 | 43.7 |

At fast_hot the core alone already fails plain Newton from its nodeset, so that corner is left to the core. The rotate testbench takes its operating point with every EN low, before the logic has run, which this nodeset does not describe, so its log still shows stepping and a transient operating point. The noise figures come from a copy of the noise testbench that saves all vectors, because the testbench as written saves only a few node voltages and ngspice then runs no noise analysis ("no data saved for Noise analysis").
