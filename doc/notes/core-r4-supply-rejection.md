# Core: supply rejection through R4

## What was seen

With the resistors recast as series units, R4 became 14 units (19.96 k against 20.57 k before). The psrr bench at slow_cold fell from 42.92 to 42.73 dB on the schematic, and the drain of the VREF source (NREF) fell from 529 to 522 mV.

## Cause

The loop cancels the output conductance of the Q1 and Q2 sources, whose drains sit at VA and VB, but not that of the VREF source, whose drain sits at NREF. At slow_cold VA is 740 mV, so the VREF source sees 0.2 V more drain-source voltage than its neighbours, and the supply reaches VREF through the difference. A higher NREF closes the gap at the cold end. At ff, 1.08 V and 85 C, VA falls to 559 mV, and NREF above VA lets the supply through the other way (37.3 dB there with 32.7 k).

## Fix

R4 and its rest copy are 16 units each (22.8 k and 125 k). The psrr bench, schematic, gave the following.

| R4 units | slow_cold | ff, 1.08 V, 85 C | NREF at ff, 1.08 V, 85 C |
| --- | --- | --- | --- |
| 14 | 42.73 dB | 43.86 dB | 520 mV |
| 15 | 43.08 dB | 43.52 dB | 535 mV |
| 16 | 43.50 dB | 43.15 dB | 551 mV |
| 17 | 43.98 dB | 42.74 dB | 567 mV |

With 16 units NREF stays 8 mV under VA (559 mV) at ff, 1.08 V and 85 C. Seventeen units put it above VA there. On the extracted core and buffer the psrr bench gave 43.92 dB at tt, 43.50 at slow_cold and 47.14 at fast_hot, and 43.15, 45.53, 43.08 and 45.84 dB at the four crossings (fast_hot_low, slow_cold_high, slow_best_passives, fast_worst_passives).
