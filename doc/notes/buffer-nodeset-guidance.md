# Buffer: operating point guidance

## Guidance in use

The buffer is simulated from its extracted netlist in every bench that instantiates it, and that netlist replaces the whole subcircuit text, nodesets included. spice/rota_buffer.sp therefore carries no nodeset. Without guidance the buffer fails plain Newton from a start at zero, because its loop and its driver logic (four or more static gates in a row) do not converge that way, and the core of the whole IP converges only by plain Newton at tt and slow_cold. The guidance now sits outside the cell, in one file for each block, which the decks include:

| File | Included by | Names |
| --- | --- | --- |
| spice/rota_guess_temperature.sp | rota_analog, core_loop, handover, buffer_rotate, buffer_step | rota_op_temp and dtemp, inferred from VDD (1.08 V cold, 1.32 V hot) unless the bench sets rota_op_temp |
| spice/rota_core_guess.sp | rota_analog, core_loop | v(va), v(xcore.nq2) and the other core, amplifier and start-up nets |
| spice/rota_buffer_guess.sp | rota_analog, handover, buffer_rotate, buffer_step | v(xbuffer.xpair0.source) and the other 93 buffer nets, under an instance named xbuffer |

Each deck adds the nodeset of its own output net (v(vout) or v(out)). The buffer benches name their instance of rota_buffer xbuffer, so that the same file serves them and rota_analog. The rotate and tempco benches once carried their own copies on the flat extracted names. The buffer benches once had a guess of their own that followed VDD alone. Those copies were removed, and on nominal devices at the three corners every bench reached its operating point by the same method as before (rotate, tempco at nine points, psrr, noise, startup, system, core_loop, buffer_loop, handover, handover_tail, buffer_step, escape and buffer_rotate). Every figure stayed equal except those of handover and handover_tail, whose step limit changed in the same run. They moved by 0.003 mV and 0.04 points of the tail percentage, as much as the step limit had moved them alone with the old guess.

signoff inlines each included file and rewrites the inner names for the extracted netlist (xpair0.source becomes xpair0_source), so you write them as in the schematic. Every net that the nodeset holds is labelled in the drawn cell.

The buffer guess describes pair 0 on and pairs 1 to 3 at rest, which is the state after reset and in every frozen bench. They hold 94 nets:

| Group | Nets |
| --- | --- |
| Loop and bias | OUT, FB, DA, DB, xamp.miller, VBP, VBN_DRIVER, VBP_DRIVER |
| Pairs | source, tail and both gates of every pair, and pda and pdb of pair 0 |
| Driver outputs | tailn, tailp, csrest, gin, grest, gl and gd of every pair |
| Driver inside | d1, d1b, d3, d3b, gdpre, glpre and the two inner nodes of each delay stage, in every driver |

The temperature terms in rota_analog were fitted to converged operating points of the whole IP with the extracted buffer (tt at 1.08, 1.2 and 1.32 V, slow_cold at 1.08 V, fast_hot at 1.08 and 1.32 V). Process is folded into temperature, as in the core's nodeset (slow at -40 C, fast at 85 C). A guess indexed by VDD alone failed at slow_cold and 1.32 V, where the tempco bench found no operating point at all. If you change a driver, a pair or the bias, regenerate the nodeset from an operating point of the buffer frozen on pair 0. When the drain switches became 2.5 um by 0.75 um, the terms of xpair0.pda and xpair0.pdb were fitted again to the operating points of the handover_tail testbench at the three corners (0.559, 0.501 and 0.431 V on pda). With the old terms and 2 um by 0.75 um switches, the tempco sweep at slow_cold and 1.08 V had stepped by 5.5 mV at 24.3 C. With the new terms no sweep showed a step.

## How each bench reaches its operating point

All runs are nominal devices (--samples 0) with the extracted buffer, except buffer_loop and handover_tail, which build the buffer from its inner blocks and so simulate its schematic. "Before" is the main configuration without any buffer nodeset, and "after" is with the guidance above. Where a bench solves more than one operating point (an AC analysis after op, or a tempco run at three supplies), the worst method is given. "Transient op" is ngspice's last resort after gmin and source stepping.

| Bench | Corner | Before | After | Figure before | Figure after |
| --- | --- | --- | --- | --- | --- |
| psrr | tt | transient op | plain Newton | 41.31 dB | 41.41 dB |
| psrr | slow_cold | transient op | plain Newton | 52.79 dB | 52.78 dB |
| psrr | fast_hot | source stepping | source stepping | 43.68 dB | 43.68 dB |
| noise | tt | transient op | plain Newton | 65.69 uV | 65.49 uV |
| noise | slow_cold | transient op | plain Newton | 58.20 uV | 58.02 uV |
| noise | fast_hot | source stepping | source stepping | 70.98 uV | 70.98 uV |
| tempco | tt | transient op | plain Newton | void | 17.54 ppm/C |
| tempco | slow_cold | transient op | transient op in the sweep | void | void |
| tempco | fast_hot | source stepping | source stepping | 18.31 ppm/C | 18.31 ppm/C |
| escape | tt | source stepping | source stepping | 300.63 mV | 300.63 mV |
| escape | slow_cold | transient op | transient op | 300.93 mV | 300.93 mV |
| escape | fast_hot | source stepping | gmin stepping | 299.93 mV | 299.93 mV |
| core_loop | tt | source stepping | source stepping | 63.76 deg | 63.76 deg |
| core_loop | slow_cold | plain Newton | plain Newton | 70.29 deg | 70.29 deg |
| core_loop | fast_hot | source stepping | source stepping | 56.66 deg | 56.66 deg |
| buffer_loop | tt | gmin stepping | gmin stepping | 79.33 deg | 79.33 deg |
| buffer_loop | slow_cold | gmin stepping | gmin stepping | 79.30 deg | 79.30 deg |
| buffer_loop | fast_hot | gmin stepping | gmin stepping | 78.38 deg | 78.38 deg |
| handover | tt | gmin stepping | plain Newton | 1.928 mV | 1.928 mV |
| handover | slow_cold | gmin stepping | gmin stepping | 2.404 mV | 2.404 mV |
| handover | fast_hot | gmin stepping | plain Newton | 2.152 mV | 2.152 mV |
| handover_tail | tt | gmin stepping | unchanged deck | 5.68 % | not rerun |
| handover_tail | slow_cold | gmin stepping | unchanged deck | 9.49 % | not rerun |
| handover_tail | fast_hot | gmin stepping | unchanged deck | 7.50 % | not rerun |
| buffer_rotate | tt | gmin stepping | plain Newton | 3.781 mV | 3.781 mV |
| buffer_rotate | slow_cold | gmin stepping | gmin stepping | 4.367 mV | 4.368 mV |
| buffer_rotate | fast_hot | gmin stepping | plain Newton | 3.749 mV | 3.749 mV |
| buffer_step | tt | gmin stepping | plain Newton | 6.463 % | 6.463 % |
| buffer_step | slow_cold | gmin stepping | gmin stepping | 6.051 % | 6.051 % |
| buffer_step | fast_hot | gmin stepping | plain Newton | 7.613 % | 7.613 % |
| system | tt | plain Newton | gmin stepping | 597.14 mV | 597.14 mV |
| system | slow_cold | gmin stepping | gmin stepping | 602.29 mV | 602.29 mV |
| system | fast_hot | gmin stepping | gmin stepping | 595.25 mV | 595.25 mV |
| startup | tt | plain Newton | gmin stepping | 12.70 us | 12.70 us |
| startup | slow_cold | gmin stepping | gmin stepping | 15.87 us | 15.87 us |
| startup | fast_hot | gmin stepping | gmin stepping | 10.74 us | 10.74 us |

The figures are psrr_db, vn_uv, the worst tc_ppm of the three supplies, vref_mv, pm_deg, spike_mv, tail_step_pct, ripple_mv, overshoot_pct, vout_mv and settle_us. The core_loop and buffer_loop decks hold no instance of the buffer and were rerun unchanged as a check. system and startup start from a supply at 0 V, so their operating point holds no running state, and the extra nodeset only changes how ngspice finds the all-off state.

## Figures that moved

Only the benches that had fallen back to a transient operating point moved. In the psrr and noise benches with the extracted buffer, the fallback left VREF at 300.135 mV at tt and 298.52 mV at slow_cold, where plain Newton finds 300.176 and 300.418 mV. VA agrees to the microvolt in both, so the difference lies in the VREF branch, which most likely had not settled on C_REF when the fallback ended. The figures after the change come from a converged DC solution. They agree with the figures that the same benches gave with the buffer's schematic when the nodeset was still inside the buffer's netlist (41.4 dB and 65.5 uV at tt, 52.7 dB and 58.0 uV at slow_cold). vout_mv of the psrr bench moved from 596.10 to 599.96 mV at slow_cold for the same reason. Every bench that reached its operating point by stepping before gives the same figure after, within the last printed digit, except tempco at fast_hot and 1.2 V with the extracted buffer (12.28 before, 12.22 ppm/C after). That difference is 4.5 uV of box height over 125 C, well under the Newton tolerance at VOUT (reltol 1e-4, 60 uV).

## Open cases

- The whole IP needs source stepping at fast_hot, in psrr, noise and tempco. The core alone already fails plain Newton from its own nodeset there (see Operating point of the core does not converge), so that corner is left to the core.
- The tempco bench at slow_cold now reaches its operating point by plain Newton at every supply, but its upward DC sweep falls back to a transient operating point at its first step from -40 C. This happens at every supply with the bench's 5 C steps, and at 1.08 V also with 1 C steps in a copy of the bench. In another copy, one operating point per temperature, with rota_op_temp set to that temperature and a reset before each, converged by plain Newton at -40, -35, -20, 0, 27, 60 and 85 C at slow_cold and 1.08 V. The tempco figure at slow_cold stays void until the bench takes its points that way or the sweep is otherwise mended.
- The escape bench starts from a false state held by .ic that was written for tt at 1.32 V, and its rows apply at tt only. At slow_cold its operating point still ends in the transient fallback and starts at 299 mV, not in the false state.
- buffer_step, buffer_rotate and handover need gmin stepping at slow_cold. Their nodeset follows VDD alone.
- The rotate bench takes its operating point before the logic has driven EN, a state that this nodeset does not describe. At tt it still ends in the transient fallback, with the same figures before and after (vout_mv 597.24 mV, ripple_mv 3.392 mV, extracted buffer).
- buffer_loop and handover_tail build the buffer from its inner blocks and still reach their operating point by gmin stepping. They carry no nodeset.
