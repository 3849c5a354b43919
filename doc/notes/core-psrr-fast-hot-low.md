# Core: supply rejection at fast_hot_low

## What was seen

At the crossing fast_hot_low (ff, 1.08 V, 85 C, best-case passives and HBT), the psrr bench gave 37.3 dB at 10 kHz against the specification's 40 dB (nominal devices, buffer extracted). The operating point came from source stepping, but its VOUT of 594.71 mV equals the 85 C point of the tempco sweep at fast_hot and 1.08 V, which converges by plain Newton, so the miss is not an artifact of the operating point. A copy of the bench that also probes VREF, VA and VREST gave these supply gains:

| Corner | VOUT at 10 kHz | VOUT at 100 Hz | VREF at 10 kHz | VA at 10 kHz | VREST at 10 kHz |
| --- | --- | --- | --- | --- | --- |
| tt | -41.4 dB | -41.4 dB | -47.7 dB | -61.2 dB | -46.6 dB |
| fast_hot | -43.7 dB | -43.6 dB | -50.6 dB | -65.0 dB | -41.7 dB |
| fast_hot_low | -37.3 dB | -37.3 dB | -44.0 dB | -61.1 dB | -42.5 dB |

## Cause

The gain is flat from 100 Hz to 10 kHz, so this is the DC line sensitivity of VREF and not a lack of decoupling. VOUT lies 6 dB above VREF, which is the buffer's gain, so the buffer adds no path of its own. VA moves 17 dB less than VREF, so the loop holds the diode branches and the supply reaches VREF through the current of the VREF source (xm3).

R4 (32.7 k) held the drain of xm3 near VBE at 27 C, about 0.66 V. At 85 C VBE falls to about 0.56 V, while the drain of xm3 stays at VREF plus the drop on R4. The drains of xm1 and xm2 follow VA, so at 85 C and 1.08 V xm3 had about 0.1 V less source-drain voltage than they had, and its output conductance was no longer cancelled by the loop.

## Fix

R4 is now 20.4 k (rppd, l = 19 um instead of 30.82 um), which puts the drain of xm3 near VA at the hot end. VREF itself is set by R3 alone, so its level hardly moves. The length was chosen from a copy of the psrr bench with a nodeset on the buffer (supply rejection at 10 kHz, nominal devices, buffer extracted):

| R4 | tt | slow_cold | fast_hot | fast_hot_low | slow_cold_high |
| --- | --- | --- | --- | --- | --- |
| 32.7 k | 41.4 dB | 52.8 dB | 43.7 dB | 37.3 dB | 42.8 dB |
| 23.0 k | 43.0 dB | 44.4 dB | 44.7 dB | 41.0 dB | 44.5 dB |
| 20.4 k | 43.4 dB | 43.7 dB | 45.0 dB | 41.5 dB | 44.5 dB |
| 18.3 k | 43.6 dB | 43.1 dB | 45.1 dB | 41.9 dB | 44.7 dB |

The 32.7 k figure at slow_cold_high is from the psrr bench itself. A shorter R4 moves the mismatch of drain voltages to the cold end, so the rejection at slow_cold falls as the one at fast_hot_low rises. 20.4 k keeps every corner above 41.5 dB. Note that the margin at fast_hot_low is still only 1.5 dB. A drain level that follows VA over temperature would remove the trade, but no such bias is in the core yet.
