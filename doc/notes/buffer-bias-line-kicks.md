# Buffer: driver kicks on the bias lines

## Seen

The whole IP rotating at 1 MHz into 5 pF gave a ripple of 5.9 mV peak-to-peak at tt on nominal devices (rotate testbench, 8 to 16 us), against a budget of about 2.5 mV for the nominal figure. One hand-over of the buffer alone (handover testbench, tt) moved the output by +3 mV while the phase 1 ramps fell, by -3 mV at the start of phase 2, and then recovered over some hundreds of ns. Both pairs' differential currents moved together, so the error was not a pair offset, and the total load current rose by 6% before the drains had split at all.

## Cause

Every starve device of the drivers had its gate on the buffer's own bias lines, VBP and IB. The NMOS starve gates alone added about 11 pF to IB and the PMOS starve gates about 3 pF to VBP. At each edge of a delay stage or a ramp, a starve device moves between triode and saturation and its drain node jumps, so charge is pushed into these gate lines. The lines are held only by 2 uA diodes, so they recover over 250 to 400 ns. VBP also sets the tails and the 40 uA source load of the second stage, so every kick moved the tail currents and pushed current straight into OUT.

## Fix

The bias block has a second pair of diodes, 1 uA each way at the same densities (VBN_DRIVER and VBP_DRIVER), and every starve device of the drivers takes its gate from them. The starve currents are still copies of IB, so the crossfade is still timed from the tail current. VBP and IB now carry only the tails, the second stage and the bias copies. The kicks stay on the driver lines (about 16 mV at tt), where they shift the timing of all drivers alike.

## Attempts on the ripple

| Attempt | Change | Testbench, corner | Figure |
| --- | --- | --- | --- |
| First cut | shared bias lines, five-stage driver | rotate, tt | ripple_mv 5.9 |
| First cut | shared bias lines, five-stage driver | handover, tt | spike_mv 3.12 |
| 1 | driver bias lines, five-stage driver | handover, tt | spike_mv 0.30, tail_step_pct 7.7 |
| 2 | driver bias lines, two-stage driver, slow pull-up | handover, tt | spike_mv 0.40, tail_step_pct 5.7 |
| 2 | driver bias lines, two-stage driver, slow pull-up | rotate, tt | ripple_mv 0.78, vout_mv 598.3 |
| 2 | driver bias lines, two-stage driver, slow pull-up | rotate, slow_cold, 16 mismatch samples | ripple_mv 1.94 to 9.97, 3 samples above 6 |
| 3 | attempt 2 with drain switches 16 um by 1 um (one finger) | rotate, slow_cold, sample 15 | ripple_mv 2.86 (9.97 with attempt 2) |
| 3 | attempt 2 with drain switches 16 um by 1 um (two fingers) | handover, tt, slow_cold, fast_hot | spike_mv 3.20, 0.98, 4.60, tail_step_pct 71.1, 38.5, 75.5 |
| 4 | attempt 2 with drain switches 8 um by 2 um | handover, tt | spike_mv 2.34, tail_step_pct 53.4 |
| 5 | attempt 2 with drain switches 8 um by 1 um | handover, tt | spike_mv 1.10, tail_step_pct 30.8 |

The other figures are schematic figures on nominal devices.

## Open with mismatch

With mismatch at slow_cold, the settled output of the four pairs differs by only 1.2 to 2.7 mV in the two worst samples (15 and 3), inside the 3.5 mV budget for offset steps. The ripple comes from single hand-overs with spikes of 4 to 6.5 mV, each at the same hand-over in every rotation. The likely cause is that the load shares of the two pairs no longer add up to one tail during the crossfade, through the threshold mismatch of the 4 um by 0.25 um drain switches (a few mV against a split that changes by a factor of e for about 26 mV at -40 C) and the skew between the delay stages of two drivers. The drain switch part has since been confirmed on sample 15 at slow_cold (see Buffer: drain switch mismatch in mid-crossfade). Attempts 3 to 5 cut the ripple of that sample but break the hand-over tail row, so none of them is in the netlist. The delay skew between two drivers has not been tested on its own.
