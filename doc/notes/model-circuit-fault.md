# Model: choice of the circuit fault

The circuit fault for the model must be a slip that a designer could make, must move a figure of the model, and must be caught by a row that passes without it. Three slips were tried on a patched copy with `signoff sim`.

| Slip | Bench, corner | Result |
| --- | --- | --- |
| VREF and VREST swapped at the buffer instance of rota_analog | model, tt | density_error_db 0.46 dB, not caught. VREST is nearly as quiet as VREF at 1 kHz. |
| Source resistors of xm1 to xm3 in the core 10 times too short | noise and model, tt | vn_uv 87.2 uV, but VREF moved to 329 mV and IB_BUF to 0.70 uA, so the slip is caught by the DC rows first and the model bench voids its figures |
| Input pair of the core amplifier 16 um wide instead of 160 um | noise and model, all three corners | kept |

The model cannot catch a slip inside one block by its agreement row, because it takes every block's noise from .noise at the same operating point. Only a slip in how the blocks are joined would move density_error_db, and the joins of rota_analog left no slip that changes the noise by 2 dB without breaking the operating point.

The kept fault, core_amp_pair_narrow, gives each device of the pair a tenth of its gate area. Its flicker at VREF grows from 45 to 158 nV/rtHz at 1 kHz (tt), and the operating point stays put (VREF 301.3 mV). The model's core part moves and the noise row catches it at two corners.

| Figure (schematic core, extracted buffer, nominal) | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| noise.vn_uv, clean | 65.60 | 58.24 | 71.06 |
| noise.vn_uv, with the fault | 81.57 (missed) | 73.27 | 89.46 (missed) |
| model core_1k_nv, clean | 244.6 | 228.6 | 256.2 |
| model core_1k_nv, with the fault | 514.1 | 483.8 | 550.5 |
| model density_error_db, with the fault | 0.008 | 0.007 | 0.023 |

The margin at tt is small (81.6 uV against 80 uV), but fast_hot fails by 9.5 uV. The check with `signoff run signoff/rota.toml --only faults` was not run, because it also runs the whole clean configuration.
