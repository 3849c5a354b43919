# Noise model

The noise model predicts the output noise density of rota with the counter frozen and with the four input pairs rotating. It follows the cyclostationary trap model of K. Jainwal, M. Sarkar and K. Shah, "Analysis and Validation of Low-Frequency Noise Reduction in MOSFET Circuits Using Variable Duty Cycle Switched Biasing" (IEEE Journal of the Electron Devices Society, 2018), Section II and the Appendix. Its code is model/noise.py, and the bench that feeds it from ngspice is model/bench.py.

## The model

Each trap has a capture time and an emission time. While its device is on, the trap is a two-state process whose occupancy relaxes at the sum of its capture and emission rates. At rest, with zero gate-source voltage, it captures nothing and empties at `rest_speedup` times its emission rate (Eq. 6). The default is an infinite speedup, so every trap is empty when its device turns on again, which is the ideal reset of Section II. The occupancy at the start of each on-time is solved for the periodic steady state (Eq. 10 to 15).

The spectrum of one trap is the Fourier transform of the autocovariance of its occupancy, seen only during the on-time T_on of every period T and averaged over the period (Eq. 18 to 21). The model evaluates it in closed form through divided differences of the exponential. It also keeps the correlation that a trap carries from one on-time to the next when the rest does not empty it, which is the reappearance of slow traps that Eq. 7 adds as a separate term. With T_on equal to T the switched spectrum is therefore exactly the stationary Lorentzian, and a trap that is slow against the rest time keeps its low-frequency noise.

Traps are spread evenly in log of their time constant from 0.1 ns to 1000 s, ten a decade, with equal capture and emission times (Eq. 3). While always on they add up to a 1/f spectrum. Their density is set so that this frozen spectrum equals the measured flicker of the frozen pair. A rotation sums n uncorrelated paths, each on for T_on = T/n (Eq. 5). `Rotation(paths, clock)` sets n and the clock, and `switched_trap_spectrum` and `flicker_spectrum` take the on-time and the period directly, so you can run other rotations than four pairs at 1 MHz.

The output density of the whole IP is the buffer's gain squared times the sum of these parts, all referred to the buffer input (VREF):

| Part | Flicker | White | Rotates |
| --- | --- | --- | --- |
| Core (start-up, core and core amplifier) at VREF | yes | yes | no |
| Input pair of the buffer (the pair that is on) | yes | yes | yes |
| Mirror load of the buffer | yes | yes | no |
| Divider (rppd, gain 2) | yes | yes | no |
| Other devices of the buffer (tails, switches, second stage) | yes | yes | no |

Only the input pairs take turns, so only their flicker goes through the trap model. Their white noise stays as it is, because one pair is always on.

## The bench

The bench `model` in signoff/rota.toml runs `python3 model/bench.py --paths 4 --clock 1e6` once a corner. It lists the four analog cells, so the buffer comes from its extracted layout. Run it while you work with:

    signoff sim signoff/rota.toml model --corner tt -j 1 --out build/runs/model_tt

It writes two decks into the run folder and runs ngspice on each, one after the other:

1. ip.sp is the whole IP frozen on pair 0 into 5 pF, built as the noise bench builds it. It checks the operating point, runs .noise at VOUT for the figure to compare with, and then .noise at VREF with every noise source of every device, which gives the core's flicker and white parts in place.
2. buffer.sp is the drawn buffer alone, frozen on pair 0 into 5 pF, with VREF, VREST and the bias current that ip.sp found at the same corner. Its .noise at OUT, with every source, is split by device into the parts above. The input pair is found by its gate nets (xpair0_gatea, xpair0_gateb) and the mirror load by its gate on da, names that survive extraction.

Each part's flicker coefficient and white level are fitted from 10 Hz to 1 kHz. The bench fails with a message when ngspice reports an error, an operating point is out of range, a noise table is missing or garbled, or the noise sources do not add up to the output density.

The bench prints these figures. Every figure except ngspice_frozen_1k_nv comes from the model.

| Figure | Meaning |
| --- | --- |
| density_error_db | Magnitude of the frozen model's output density at 1 kHz over ngspice's, in dB (row model_agreement, at most 2 dB) |
| flicker_reduction_db | Input-referred flicker of the buffer from 10 to 40 Hz, frozen over rotating, in dB (stretch row flicker_reduction, at least 6 dB) |
| model_over_ngspice_db | The same ratio as density_error_db with its sign |
| model_frozen_1k_nv, ngspice_frozen_1k_nv | Output density at 1 kHz, frozen |
| model_rotating_1k_nv | Output density at 1 kHz, rotating |
| core_1k_nv, divider_1k_nv | Their parts of the output density at 1 kHz |
| buffer_white_input_nv | White noise of the buffer at its input |
| pair_flicker_share_pct | Share of the input pair in the buffer's flicker power |

## Results

Bench model, nominal devices, buffer extracted, start-up, core and core amplifier from their schematics. The figures come from the CI run of commit a6d269a. The CPU time is the user time of `signoff sim` in an earlier run of the bench alone, before the drain switches of the buffer changed.

| Figure | tt | slow_cold | fast_hot | Limit |
| --- | --- | --- | --- | --- |
| density_error_db (model against ngspice) | 0.005 | 0.002 | 0.006 | 2 dB, met |
| flicker_reduction_db (model) | 1.98 | 2.14 | 1.61 | 6 dB, stretch, missed |
| model_frozen_1k_nv (model) | 511.3 | 453.0 | 578.9 | |
| ngspice_frozen_1k_nv (ngspice, whole IP) | 511.6 | 453.1 | 579.3 | |
| model_rotating_1k_nv (model) | 435.3 | 383.9 | 503.9 | |
| core_1k_nv (model) | 244.8 | 228.6 | 257.7 | |
| divider_1k_nv (model) | 44.0 | 42.5 | 44.6 | |
| pair_flicker_share_pct (model) | 36.6 | 38.9 | 30.9 | |
| CPU per run | 8 s | 13 s | 45 s | 120 s |

The parameters that the bench found, referred to VREF (flicker in nV/rtHz at 1 Hz, white in nV/rtHz):

| Part | tt flicker | tt white | slow_cold flicker | slow_cold white | fast_hot flicker | fast_hot white |
| --- | --- | --- | --- | --- | --- | --- |
| Core | 3037 | 76.5 | 2883 | 69.4 | 3161 | 81.6 |
| Input pair | 4261 | 21.9 | 3819 | 18.3 | 4517 | 25.1 |
| Mirror load | 5576 | 16.0 | 4760 | 13.4 | 6555 | 19.5 |
| Divider | 495 | 15.6 | 499 | 14.3 | 487 | 16.1 |
| Other | 393 | 10.3 | 203 | 14.1 | 1533 | 9.6 |

The buffer's gain was 1.993, 1.995 and 1.998. The frozen model agrees with ngspice to 0.01 dB because every part comes from .noise at the same operating point. The comparison therefore checks the split of the IP into blocks and the fit of each part, and it would show a path from a block to the output that the blocks alone do not carry.

With the pairs rotating, their own flicker falls by about 46 dB at 10 Hz and 40 dB at 40 Hz, so the buffer's flicker in that band is set by the mirror load and the divider, which do not rotate. The reduction is therefore close to 10 log(1/(1 - share)) of the pair's share, 1.6 to 2.1 dB, against the stretch goal of 6 dB. At fast_hot the other parts of the buffer carry four times the flicker that they carried with the drain switches of 4 um by 0.25 um (1533 against 383 nV/rtHz at 1 Hz), which lowers the pair's share to 31%. The likely source is the drain switches, which cascode the pair and see it at less drain-source voltage at fast_hot. The design note Model: flicker reduction held by the mirror load gives the cause and what would reach 6 dB.

## Limits of the model

- ngspice has no periodic noise analysis and its devices are silent in transient. The rotating figures are therefore estimates built from .noise of the frozen circuit and say so.
- The ideal reset is an assumption. Section IV of the reference measured much smaller reductions than its ideal model predicts, and Section V puts part of the gap down to slow traps that keep their state at rest. Set `TrapSet(rest_speedup=...)` to study that case. At tt a speedup of 10 lowers flicker_reduction_db from 2.05 to 1.97 dB, because the static parts already dominate.
- Each part is flicker over f plus a flat white level, fitted below 1 kHz. The C_REF pole near 100 kHz and the buffer's loop are left out, so use the model below about 10 kHz.
- The hand-over itself (crossfade, charge injection) adds no noise in the model.
