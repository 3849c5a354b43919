# Rotate testbench: run time

## Seen

One rotate run of the whole IP on the schematic took 136 s at tt on nominal devices (ngspice wall time on one thread, close to its CPU time) and 183 s at slow_cold in sample 15, against a budget of 60 s. The figures below come from copies of the signoff deck with `rusage all` added, on the schematic.

| Run | Time points accepted | Rejected | Newton iterations | Load time | Analysis time |
| --- | --- | --- | --- | --- | --- |
| slow_cold, sample 15, as before | 15,847 | 3,918 | 58,105 in the transient | 137 s | 182 s |
| tt, nominal, default trtol | 11,740 | 1,866 | 42,492 | | 120 s |
| tt, nominal, default trtol, step up to 20 ns | 5,779 | 1,979 | 31,428 | | 86 s |

The device load takes about 86% of the time, 2.4 ms for each Newton iteration with 287 transistors in the buffer, 208 of them in the four drivers. About 20 s at slow_cold (17 s at tt) go to the operating point before the first step: plain Newton, gmin stepping and source stepping all fail, and ngspice falls back to a transient operating point. The logic has not run at that point, so every EN is low, which the buffer's nodeset does not describe.

## Cause

The d_cosim bridges are XSPICE devices, and ngspice then lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). The analog blocks were therefore simulated with a truncation error tolerance seven times tighter than in the benches of the buffer alone. The largest step of 2 ns alone asked for 8,000 points over 16 us.

## Attempt

With `xtrtol=7`, which keeps the default trtol, and the step allowed to grow to 20 ns, the figures at tt on nominal devices did not move by more than 0.01 mV:

| Run | vout_mv | ripple_mv |
| --- | --- | --- |
| tt, nominal, before | 598.34 | 0.778 |
| tt, nominal, default trtol | 598.33 | 0.783 |
| tt, nominal, default trtol, step up to 20 ns (signoff sim) | 598.33 | 0.786 |

Over the 16 mismatch samples at slow_cold, however, sample 5 and one more stopped with "timestep too small" at 14.7 us in the npn13G2 devices of the start-up (xstartup.xqba), so the change was taken back and the testbench runs as before. The run would also still be above its budget at about 86 s at tt. The window cannot start earlier, because in sample 15 at slow_cold the pair levels still move by 0.3 mV between the second and the third rotation, while the core settles from the transient operating point. To reach 60 s, the testbench must start in the running state (pair 0 on, EN0 high) by plain Newton, and the run can then be cut to about two rotations after the first. Without gmin and source stepping (gminsteps and srcsteps set to 0), the run at tt took 75 s, but at slow_cold in sample 15 the transient operating point then stopped with "timestep too small", so that option is not used.
