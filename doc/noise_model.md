# Noise model

The noise model predicts the output noise density of rota with the counter frozen and with the four input pairs rotating. It follows the cyclostationary trap model of K. Jainwal, M. Sarkar and K. Shah, "Analysis and Validation of Low-Frequency Noise Reduction in MOSFET Circuits Using Variable Duty Cycle Switched Biasing" (IEEE Journal of the Electron Devices Society, 2018), Section II and the Appendix, and it takes how fast a trap empties at rest from the measurements of its Section IV. Its code is model/noise.py, and the bench that feeds it from ngspice is model/bench.py.

## The model

Each trap has a capture time and an emission time. While its device is on, the trap is a two-state process whose occupancy relaxes at the sum of its capture and emission rates. At rest, with zero gate-source voltage, it captures nothing and empties at `rest_speedup` times its emission rate (Eq. 6 of the reference, where the factor is called m). One speedup holds for every trap. Its default is the value fitted to the reference's measurements (below), and an infinite speedup empties every trap at once, which is the ideal reset of Section II. The occupancy at the start of each on-time is solved for the periodic steady state.

The spectrum of one trap is the Fourier transform of the autocovariance of its occupancy, seen only during the on-time T_on of every period T and averaged over the period. It includes the correlation that a trap carries from one on-time to the next when the rest does not empty it. With T_on equal to T the switched spectrum is exactly the stationary Lorentzian.

Traps are spread evenly in log of their time constant from 0.1 ns to 1000 s, ten a decade, with equal capture and emission times (Eq. 3). While always on they add up to a 1/f spectrum. Their density is set so that this frozen spectrum equals the measured flicker of the frozen part. A rotation sums n uncorrelated paths, each on for T_on = T/n (Eq. 5). `Rotation(paths, clock)` sets n and the clock, and `switched_trap_spectrum` and `flicker_spectrum` take the on-time and the period directly, so you can run other rotations than four pairs at 1 MHz.

## Rotation groups

Rotation does one of three things to a device of the buffer, and the model treats each group in its own way.

| Group | Devices | What rotation does | Flicker in the model |
| --- | --- | --- | --- |
| Windowed and reset | Input devices (xma, xmb), drain switches (xmloada, xmloadb, xmdumpa, xmdumpb on gl and gd), gate switches (xmina, xminb, xmresta, xmrestb), source rest switch (xmrestcs) and dummies on the common source | Each device is on for T_on of every T and rests at zero gate-source voltage with its pair, so its traps empty at rest | Trap model with the rest speedup, n paths |
| Windowed only | Tail sources (xmtail1 to xmtail3), steering switch (xmsteer) and tail dump (xmdump) | The tail is always biased and its current is dumped while its pair rests, so it reaches the output only during T_on and its traps keep their on-time rates | Trap model with no reset, n paths. At low frequency this is 10 log n below the frozen level. |
| Static | Mirror load with its degeneration resistors, second stage and its load, Miller zero resistor, bias, drivers, divider, and the tie cells of the bench | Nothing | Unchanged |

White noise does not change in any group, because one path is always on. The buffer's input-referred flicker while rotating is the sum of the three groups, and the output adds the core's part at VREF, all times the buffer's gain squared.

The bench finds the groups from nets that survive extraction, so it works on the extracted netlist as on the schematic. A pair is found by the gate nets of its input devices (xpair0_gatea, xpair0_gateb and so on). Its common source is the one channel net that both sides share, and its drains are the other channel nets of the input devices. A transistor that joins the common source to a net inside the cell (not a port) steers the tail, and every element whose channel touches that tail net is windowed only. The input devices and every element whose channel touches their gates, drains or common source are windowed and reset. Everything else is static. Extracted fingers may swap drain and source, so only the pair of channel nets counts, never their order. The bench fails when no pair is found, when a pair has input devices on one side only, when its two sides do not share exactly one net, or when no tail is steered into the common source.

## Rest speedup

How fast a trap empties at rest is not known for SG13G2. The model therefore takes one speedup for every trap and fits it to the two multistage reductions that Section IV of the reference measured at f_s = 1 kHz, 5.9 dB for 2 stages and 12.3 dB for 6 stages. The fit runs the model in the reference's own configuration, with n paths, T = 1 ms, T_on = T/n and the flicker power over 10 to 40 Hz against one device always on. It minimizes the sum of the squared errors in dB over a log grid of 41 points from 0.1 to 1000 and refines the best cell by 30 steps of a golden-section search. `fit_rest_speedup()` runs the fit, and the test suite reruns it and checks it against the constant `REST_SPEEDUP = 2.62` in model/noise.py.

| Stages (n) | Measured (Section IV) | Fitted rest, speedup 2.62 | Residual | Ideal reset | Windowing alone |
| --- | --- | --- | --- | --- | --- |
| 2 | 5.9 dB | 4.56 dB | -1.34 dB | 15.23 dB | 2.93 dB |
| 6 | 12.3 dB | 13.08 dB | +0.78 dB | 20.00 dB | 7.52 dB |

One speedup cannot meet both points, because the measured reduction grows faster with n than the model's does. The residuals are therefore about 1 dB each way, and they are the accuracy that you can expect of the fitted figure. The fit barely depends on the span of the traps. Ending the span at 100 s or at 10,000 s instead of 1000 s moves the best speedup by less than one step of a grid of 40 points a decade.

The bench judges the stretch row on the fitted rest and prints the ideal reset beside it as a bound. With four pairs at 1 MHz, the fitted rest takes 10.4 dB off a group that is windowed and reset alone, and the ideal reset takes 42.2 dB off it. With the windowed share near zero, a reduction of 6 dB for the whole buffer therefore needs a static share of at most 17.6% of the buffer's flicker power with the fitted rest, or 25.1% with the ideal reset.

## Departures from the reference's equations

The model departs from the printed equations of the reference in these places. Each was checked against the text of the reference and the code.

- Eq. 15 is halved. With the occupancy of Eq. 10, P_on(t) = 0.5 + a exp(-2 lambda_on t), the printed a = -(1 - beta)/(1 - alpha beta) gives P_on(0) = -0.5 after an ideal reset (beta = 0). The model starts each on-time at the periodic steady state, whose offset is -p (1 - beta)/(1 - alpha beta) with p = 0.5 for equal capture and emission times. That is half of the printed a, and b of the rest scales the same way.
- Eq. 1 is replaced by the transform of Eq. 19 and 20. Eq. 1 as printed turns negative for traps slower than the on-time (for lambda_on = 100 per second, T = 1 ms and n = 4 it gives -3.9e-2 at 10 Hz), while the transform of Eq. 20 stays positive (5.0e-7). The model evaluates the Fourier transform of the time-averaged autocovariance (Eq. 18 to 21) in closed form instead. Eq. 19 is the covariance of a two-state process, p(t1)(1 - p(t1)) exp(-2 lambda_on |tau|), and the model uses that form for any ratio of capture to emission time. With the ideal reset, the model's spectrum equals twice the numerical transform of Eq. 20 with the halved a, to four digits, for lambda_on from 10 to 1e5 per second at 10 Hz and 1 kHz. The factor of 2 makes the spectrum one-sided, where Eq. 1 is two-sided.
- The correlation is carried across periods. Eq. 20 keeps only pairs of times inside one on-time (|tau| up to T/n), which holds only when the rest empties every trap. The model adds the correlation that a trap carries through the rest into every later on-time, as a geometric series over the periods in between. This takes the place of the separate stationary term of Eq. 7 and its fitting factor gamma, and it is what gives a finite rest speedup its effect.

## The bench

The bench `model` in signoff/rota.toml runs `python3 model/bench.py --paths 4 --clock 1e6` once a corner. It lists the four analog cells, so the buffer comes from its extracted layout. Run it while you work with:

    signoff sim signoff/rota.toml model --corner tt -j 1 --out build/runs/model_tt

It writes two decks into the run folder and runs ngspice on each, one after the other:

1. ip.sp is the whole IP frozen on pair 0 into 5 pF, built as the noise bench builds it. It checks the operating point, runs .noise at VOUT for the figure to compare with, and then .noise at VREF with every noise source of every device, which gives the core's flicker and white parts in place.
2. buffer.sp is the drawn buffer alone, frozen on pair 0 into 5 pF, with VREF, VREST and the bias current that ip.sp found at the same corner. Its .noise at OUT, with every source, is split by device into the rotation groups above, and also by role (input pair, mirror load, divider, other) for the log and the shares.

Each part's flicker coefficient and white level are fitted from 10 Hz to 1 kHz. The bench fails with a message when ngspice reports an error, an operating point is out of range, a noise table is missing or garbled, the noise sources do not add up to the output density, or the groups cannot be found.

The bench prints these figures. Every figure except ngspice_frozen_1k_nv comes from the model.

| Figure | Meaning |
| --- | --- |
| density_error_db | Magnitude of the frozen model's output density at 1 kHz over ngspice's, in dB (row model_agreement, at most 2 dB) |
| flicker_reduction_db | Input-referred flicker of the buffer from 10 to 40 Hz, frozen over rotating, with the fitted rest, in dB (stretch row flicker_reduction, at least 6 dB) |
| flicker_reduction_ideal_db | The same with the ideal reset, a bound |
| static_flicker_share_pct, reset_flicker_share_pct, windowed_flicker_share_pct | Share of each group in the frozen buffer's input-referred flicker power from 10 to 40 Hz |
| pair_flicker_share_pct | Share of the input devices alone in the same power |
| rest_speedup | Rest speedup of the rotation |
| model_over_ngspice_db | The same ratio as density_error_db with its sign |
| model_frozen_1k_nv, ngspice_frozen_1k_nv | Output density at 1 kHz, frozen |
| model_rotating_1k_nv | Output density at 1 kHz, rotating, fitted rest |
| core_1k_nv, divider_1k_nv | Their parts of the output density at 1 kHz |
| buffer_white_input_nv | White noise of the buffer at its input |

The bench also writes model_density.txt (frequency, then the frozen and the rotating output density with the fitted rest) for the datasheet's plot.

## What the agreement row can see

model_agreement compares the frozen model with ngspice's .noise of the whole IP at 1 kHz. It checks the split of the frozen IP into blocks (the core in place at VREF, the buffer alone at the same bias) and the fit of each part, and it would show a path from a block to the output that the blocks alone do not carry. It cannot see rotation, the reset or its speedup, or the hand-over, because the frozen density does not depend on them and ngspice has no periodic noise analysis. It cannot see a wrong grouping either, because the groups add up to the same frozen density whichever way the devices are grouped. The tests of the grouping and of each group's known answer stand in for those.

## Results

Bench model, from the clean-clone CI run that the README names (commit adeae36), at tt, slow_cold and fast_hot on nominal devices. Every block was extracted from its layout: the buffer with the degenerated mirror load (36 um by 1.25 um a side over 15 k), 80 um2 input devices and the Miller capacitor of 44 um by 44 um, and the start-up, the core and the core amplifier as drawn.

| Figure | tt | slow_cold | fast_hot | Limit |
| --- | --- | --- | --- | --- |
| density_error_db (model against ngspice) | 0.005 | 0.003 | 0.012 | 2 dB, met |
| flicker_reduction_db (model, fitted rest) | 7.173 | 7.605 | 6.886 | 6 dB, stretch, met |
| flicker_reduction_ideal_db (model, bound) | 9.557 | 10.421 | 9.018 |  |
| static_flicker_share_pct (model) | 11.1 | 9.1 | 12.4 | 15, the architecture's share |
| reset_flicker_share_pct (model) | 88.9 | 90.9 | 87.2 |  |
| windowed_flicker_share_pct (model) | 0.1 | 0.0 | 0.4 |  |
| pair_flicker_share_pct (model) | 87.8 | 90.7 | 68.0 |  |
| model_frozen_1k_nv (model) | 354.11 | 321.74 | 399.61 |  |
| ngspice_frozen_1k_nv (ngspice, whole IP) | 353.91 | 321.63 | 399.07 |  |
| model_rotating_1k_nv (model, fitted rest) | 274.98 | 252.60 | 298.20 |  |
| core_1k_nv (model) | 244.68 | 228.29 | 256.08 |  |
| divider_1k_nv (model) | 44.16 | 42.61 | 44.81 |  |
| buffer_white_input_nv (model) | 30.92 | 28.53 | 35.35 |  |

The parameters that the bench found, referred to VREF (flicker in nV/rtHz at 1 Hz, white in nV/rtHz), come from the CI run of commit 3603f4b, before the core, its amplifier and the start-up were drawn. The densities above moved by at most 0.7 nV/rtHz at 1 kHz since then, and the table was not taken again:

| Part | tt flicker | tt white | slow_cold flicker | slow_cold white | fast_hot flicker | fast_hot white |
| --- | --- | --- | --- | --- | --- | --- |
| Core | 3037 | 76.5 | 2883 | 69.4 | 3161 | 81.6 |
| Windowed and reset | 3709 | 23.7 | 3311 | 22.7 | 4432 | 26.8 |
| of which the input devices | 3687 | 21.3 | 3307 | 17.7 | 3919 | 24.9 |
| Windowed only | 103 | 0.3 | 66 | 0.2 | 282 | 0.7 |
| Static | 1308 | 19.9 | 1046 | 17.3 | 1674 | 23.0 |
| of which the mirror load | 1201 | 6.1 | 912 | 4.5 | 1579 | 8.4 |
| of which the divider | 497 | 15.6 | 500 | 14.3 | 494 | 16.3 |

The buffer's gain was 1.996, 1.998 and 1.987. The degenerated load carries 0.28 to 0.40 of the input devices' flicker amplitude, so the static group keeps 9 to 12% of the buffer's flicker power and the reduction reaches 6.9 to 7.6 dB with the fitted rest. The ideal reset bounds it at 9.0 to 10.4 dB. At fast_hot the devices outside the pair, the load and the divider carry 2103 nV/rtHz at 1 Hz, against 446 at tt. With the bare load, a split of buffer.raw by gate net put 1501 nV/rtHz of that part on the load-side drain switches (gate gl0), which rest with their pair and sit in the windowed and reset group. The split was not repeated for these runs. The input devices make 68% of the power at fast_hot and the reset group 87%. The tails are windowed only and make 0.4% of the flicker power or less.

With the bare mirror load of 12 um by 1 um (commit 57262cd, buffer extracted), the same bench gave a static share of 61.0 to 65.6% and a fitted reduction of 1.63 to 1.90 dB, as the design note Model: flicker reduction held by the mirror load records.

## Limits of the model

- ngspice has no periodic noise analysis and its devices are silent in transient. The rotating figures are therefore estimates built from .noise of the frozen circuit and say so.
- The rest speedup comes from nMOS devices of 1 um by 1 um in a 180 nm process, switched at 1 kHz with on-times of 0.17 to 0.5 ms. rota's PMOS pairs rest for 3 us after an on-time of 1 us, so the fitted speedup is carried over to another device, process and time scale with no measurement behind it. The ideal reset bounds the figure from above.
- Each part is flicker over f plus a flat white level, fitted below 1 kHz. The C_REF pole near 100 kHz and the buffer's loop are left out, so use the model below about 10 kHz.
- The hand-over itself (crossfade, charge injection) adds no noise in the model.
