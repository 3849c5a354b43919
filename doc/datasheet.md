# rota datasheet

rota is a 600 mV reference with a low-flicker buffered output for IHP SG13G2, built on sg13_lv devices only. A Banba bandgap core sets 300 mV, and a noninverting buffer with a gain of 2 drives VOUT into up to 5 pF. The buffer's input stage holds four PMOS pairs that take turns under a ring counter, so that each device is on for a quarter of the time and its slow traps are reset while it rests with zero gate-source voltage. A test pin freezes the counter on one pair, so that you can measure each path on its own in production.

```
            +-------------+  PG, VA  +---------------+
 VDD ------>| rota_startup|--------->|               |--- VREF 300 mV, C_REF ----+
            +-------------+          |   rota_core   |--- VREST 300 mV ------+   |
                                     |  Banba, 9:72  |--- IB_BUF ---------+  |   |
            +---------------+   VA   |  npn13G2,rppd |                    v  v   v
            | rota_core_amp |<-------|               |          +----------------------+
            | 2-stage, NMOS |<-------|               |          |     rota_buffer      |
            | input pair    |--PG--->|               |          | 4 switched PMOS      |--> VOUT 600 mV, 5 pF
            +---------------+   VB   +---------------+          | pairs, drain-side    |
                    ^ IB_AMP (from rota_core)                   | crossfade, gain 2    |
                                                                +----------------------+
 CLK_ROT, RST_N, TEST_FREEZE, TEST_SEL[1:0] --> rota_ring (SystemVerilog) --- EN[3:0] ----^
```

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 1.08 to 1.32 V | Supply of every block and of the logic |
| VSS | ground | 0 V | Substrate and ground |
| VOUT | output | 600 mV | Buffered reference, up to 5 pF |
| CLK_ROT | input | CMOS | Rotation clock, 1 MHz nominal, 2 MHz at most |
| RST_N | input | CMOS | Reset of the counter, active low, works without a clock |
| TEST_FREEZE | input | CMOS | Holds the pair that TEST_SEL names while high |
| TEST_SEL1, TEST_SEL0 | input | CMOS | Pair held in test mode |

## Operating conditions

| Quantity | Range |
| --- | --- |
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Load | 5 pF at most |
| Rotation clock | 2 MHz at most |

## Normal operation

The counter advances on each rising edge of CLK_ROT and turns exactly one pair on at a time, in the order 0, 1, 2, 3. Each pair is on for one clock period. At each hand-over the incoming pair's tail is steered in first, with its gates still on VREST, so its source node charges into a dump. Its gates then move to the inputs, and the two pairs trade the shared load through slow complementary ramps on their drain switches, so the total current into the load stays constant. The outgoing pair then rests with its gates and common source on VREST. The hand-over timing is made from the tail bias current, so it tracks the process and temperature. A stopped clock leaves the last pair on, and the buffer keeps working.

The count is a 2-bit Gray count decoded to one-hot, so exactly one pair is on in every state, also at power-up before any reset. Asserting RST_N puts pair 0 on at once, without a clock. After RST_N is released, pair 0 stays on through two rising edges of CLK_ROT, and the third edge hands over to pair 1. A release inside the recovery window of the first synchronizer flop can add one edge.

## Rotation clock

CLK_ROT is a CMOS input at VDD levels, buffered on chip by an sg13g2_buf_1. The table gives what the clock must meet.

| Quantity | Requirement |
| --- | --- |
| Frequency | 1 MHz nominal, 2 MHz at most |
| Edges | Simulated with 1 ns edges through 100 ohm |
| Stopped clock | Allowed. The last pair stays on and the buffer keeps working. |
| TEST_FREEZE, TEST_SEL1, TEST_SEL0 | Change from 0 to 100 ns after a rising edge |
| RST_N | Asserted at any time, released at any time |

Every figure of the rotating IP below was taken at 1 MHz. Above 2 MHz the hand-over takes more than a tenth of each pair's on-time, and above about 10 MHz three pairs conduct at once. No run covers a clock above 2 MHz. A slower clock leaves each pair on for longer, so its slow traps are reset less often.

## Electrical characteristics

The figures come from values.csv of the CI run of commit adeae36, one whole `signoff run` of the whole-IP configuration inside the CI script on a fresh clone. The minimum and maximum are taken over the three corners and, where the row has a mismatch run, over the 16 fixed-seed draws at each corner. Typical is the tt figure at 1.2 V, or the mean of the 16 tt draws. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives and HBT) and fast_hot (ff, 1.32 V, 85 C, best-case passives and HBT). The load is 5 pF.

Every whole-IP bench simulates the four analog blocks from the netlists extracted from their drawn layouts. Note that signoff's netlist column says "schematic" for these rows because their benches also hold kit standard cells, which have no layout of the project's.

| Parameter | Condition | Minimum | Typical | Maximum | Limit | Bench | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Output voltage VOUT | Rotating at 1 MHz, draw furthest from 600 mV over 5 to 13 us | 588.1 mV (fast_hot, draw 7) | 599.8 mV | 612.3 mV (fast_hot, draw 14) | 560 to 640 mV | rotate, 16 draws at each of three corners | Extracted |
| Rotation ripple | Peak to peak over 5 to 13 us | 1.88 mV (tt, draw 6) | 2.75 mV | 4.39 mV (fast_hot, draw 3) | 6 mV | rotate, 16 draws at each of three corners | Extracted |
| Temperature coefficient | Box method over -40 to 85 C, frozen | 20.37 ppm/C (fast_hot, 1.08 V) | 41.00 ppm/C | 60.81 ppm/C (slow_cold, 1.32 V) | 80 ppm/C | tempco, each corner at 1.08, 1.2 and 1.32 V | Extracted |
| Temperature coefficient of VREF | Box method over -40 to 85 C, core with its amplifier and start-up | 10.2 ppm/C (fast_hot, 1.08 V) | 33.19 ppm/C | 53.5 ppm/C (slow_cold, 1.32 V) | 80 ppm/C | core_tempco (rota_core.toml), each corner at 1.08, 1.2 and 1.32 V | Extracted |
| PSRR | 10 kHz, frozen | 43.49 dB (slow_cold) | 43.92 dB | 47.12 dB (fast_hot) | at least 40 dB | psrr | Extracted |
| Output noise | 10 Hz to 100 kHz, frozen on pair 0, .noise estimate | 49.43 uV rms (slow_cold) | 55.55 uV rms | 61.95 uV rms (fast_hot) | 80 uV rms | noise | Extracted |
| Output noise density | 1 kHz, frozen on pair 0, .noise estimate | 321.6 nV/sqrt(Hz) (slow_cold) | 353.9 nV/sqrt(Hz) | 399.1 nV/sqrt(Hz) (fast_hot) | none | noise (printed figure vn_1k_nv) | Extracted |
| Start-up time | To within 1% of the final VOUT, 10 us supply ramp, rotating | 9.87 us (fast_hot) | 12.57 us | 15.44 us (slow_cold) | 50 us | startup | Extracted |
| Supply current | Rotating at 1 MHz, average over the last 8 us | | 142.4 uA (tt) | | 200 uA at tt | startup | Extracted |
| Hand-over spike | One hand-over, buffer alone fed through the core's output impedance | 0.49 mV (tt) | 0.49 mV | 0.75 mV (fast_hot) | 4 mV | handover | Buffer extracted |
| Whole IP with the logic | VOUT from power-up, reset, rotation and freeze on each pair | 599.2 mV (fast_hot) | 600.8 mV | 601.4 mV (slow_cold) | 560 to 640 mV | system | Extracted |
| Model against ngspice | Output density at 1 kHz, frozen, magnitude of the error | 0.003 dB (slow_cold) | 0.005 dB | 0.012 dB (fast_hot) | 2 dB | model | Model against ngspice, extracted |
| Flicker reduction | Input-referred, 10 to 40 Hz, four rotating pairs against one frozen pair, fitted rest | 6.89 dB (fast_hot) | 7.17 dB | 7.60 dB (slow_cold) | at least 6 dB (stretch) | model | Model, extracted |
| Flicker reduction, ideal reset | The same with every trap emptied at rest, a bound | 9.02 dB (fast_hot) | 9.56 dB | 10.42 dB (slow_cold) | none | model | Model, extracted |

ngspice has no periodic noise analysis and its devices make no noise in a transient, so every noise figure here is an estimate from .noise with the counter frozen. The rotating density comes from the model, whose rest rate is fitted to the multistage reductions that the reference measured on silicon. The temperature coefficient stands worse than with the bare mirror load of the buffer (33.44 ppm/C at slow_cold and 1.32 V, tempco bench, buffer extracted), as the design note Core: temperature coefficient once the buffer's offset stops drifting explains.

## Typical curves

Each figure names its bench, its corners and its netlist. All of them come from the same CI run as the table, and the make target `plots` draws them again from any run.

![VOUT against temperature](tempco.png)

VOUT against temperature from the tempco bench, counter frozen on pair 0, at tt, slow_cold and fast_hot, each at 1.08, 1.2 and 1.32 V, nominal devices, every block extracted.

![PSRR against frequency](psrr.png)

PSRR against frequency from the psrr bench, counter frozen on pair 0, at tt, slow_cold and fast_hot on nominal devices, every block extracted.

![Output noise density](noise.png)

Output noise density from the noise bench (.noise estimate), counter frozen on pair 0, at tt, slow_cold and fast_hot, nominal devices, every block extracted.

![Output noise density, frozen and rotating](noise_model.png)

The same ngspice densities beside the model's frozen and rotating densities from the model bench (4 pairs at 1 MHz, fitted rest), at the same corners. The rotating density comes from the model alone, because ngspice has no periodic noise analysis. The static parts of the buffer, which do not rotate, keep 9 to 12% of its flicker power, so rotation takes 6.9 to 7.6 dB off the buffer's flicker from 10 to 40 Hz.

![Start-up](startup.png)

Start-up from the startup bench on a 10 us supply ramp, rotating at 1 MHz, at tt, slow_cold and fast_hot, nominal devices, every block extracted.

![Ripple over one rotation](rotate.png)

VOUT over the last complete rotation (8.5 to 12.5 us) from the rotate bench at 1 MHz into 5 pF. Each corner shows its worst ripple draw of the 16 mismatch draws (draw 3 at every corner), with every block extracted. The vertical lines mark the rising edges of CLK_ROT. The legend gives the ripple over the whole window of 5 to 13 us.

## Test mode

A production tester can measure each path and its static noise with the counter frozen on one pair.

1. Set TEST_SEL1 and TEST_SEL0 to the pair (0 to 3).
2. Drive TEST_FREEZE high. EN switches to that pair at once, with the clock running or stopped. While the clock runs, each rising edge loads TEST_SEL into the count.
3. Wait for VOUT to settle, then measure VOUT and its noise. Change TEST_SEL for the next pair and wait again.
4. Drive TEST_FREEZE low. With the clock running, the held pair stays on until the next rising edge, which hands over to the following pair, and the rotation goes on in order. TEST_SEL must be stable for at least one rising edge before the release. With the clock stopped during the freeze, EN returns at once to the last counted pair, and the first rising edge after the clock restarts moves to the next pair.

## Production test

The production test uses the test mode to check every input pair on its own. Run it at room temperature with VDD at 1.2 V, 5 pF on VOUT and CLK_ROT running at 1 MHz.

1. Release RST_N and let VOUT start. Measure VOUT and the supply current with the counter rotating.
2. Freeze the counter on pair 0, as described under Test mode. Wait for VOUT to settle, then measure VOUT and its rms noise from 10 Hz to 100 kHz.
3. Repeat step 2 for pairs 1, 2 and 3.
4. Compute the mean of the four frozen VOUT readings and the deviation of each pair from it.
5. Release TEST_FREEZE and check that VOUT returns within its limits.

| Measurement | Limit | Source of the limit |
| --- | --- | --- |
| VOUT, rotating | 560 to 640 mV | Specification, output row |
| Supply current, rotating | 200 uA at most | Specification, supply current row (142.5 uA at tt) |
| VOUT of each frozen pair | 560 to 640 mV | Specification, output row |
| Deviation of each frozen pair from the mean of the four | 1.7 mV at most | Worst of the rotate mismatch run, 16 draws at each of three corners |
| Output noise of each frozen pair, 10 Hz to 100 kHz | 80 uV rms at most | Specification, noise row |

A pair whose frozen VOUT differs from the mean of the four by more than 1.7 mV is faulty, because no draw of the mismatch run came that far. The number comes from `python3 doc/plots.py RUN --summary` on the CI run above. It averages VOUT in each 1 us slot of the last complete rotation of every rotate draw, from 0.65 to 0.95 us after the clock edge, and takes the deviation of each slot from the mean of the four. The worst was 1.68 mV (fast_hot, draw 2), and the same draw gave 1.22 mV at tt and 1.14 mV at slow_cold. Note that these levels were read while rotating, because no frozen run over the mismatch draws has been made. A mismatch run of 16 draws at each of three corners does not bound the tail of the distribution, so a small share of good parts may exceed the limit.

A pair whose noise exceeds the limit is faulty even when its VOUT passes. The noise bench simulates pair 0 alone (49.43 to 61.95 uV rms over the corners). The other three pairs are drawn the same way but have no noise run of their own.

## Logic timing

The ring counter rota_ring is built from the kit's standard cells and routed with the stock OpenROAD flow (bench flow). The flow holds it to the constraints below. They are checked with the slow library (1.08 V, 125 C) and the fast library (1.32 V, -40 C), a 5% derate on cells and wires, and the wires extracted once with the PDK's nominal rules and read unscaled at both corners.

| Pin | Constraint | Value |
| --- | --- | --- |
| CLK_ROT | Period | 500 ns (2 MHz) |
| CLK_ROT | Uncertainty, setup and hold | 0.5 ns and 0.1 ns |
| Every input | Driver | sg13g2_buf_1 |
| TEST_FREEZE, TEST_SEL1, TEST_SEL0 | Change after a rising edge of CLK_ROT | 0 to 100 ns |
| RST_N | Change relative to CLK_ROT | Any time |
| RST_N | Delay to the synchronizer's clear pins | 20 ns at most |
| EN0 to EN3 | Settled before the next rising edge of CLK_ROT | 100 ns |
| EN0 to EN3 | Hold | None. The buffer takes EN with no clock and starts a crossfade on each edge, so EN carries no hold check. |
| EN0 to EN3 | Load | 10 fF (an sg13g2_buf_2 input and its wire) |

You can change a test pin outside its window, because every count state decodes to exactly one pair. A freeze released near a rising edge can then leave either of the two neighbouring pairs on.
