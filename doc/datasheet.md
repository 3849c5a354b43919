# rota datasheet

rota is a 600 mV reference with a low-flicker buffered output for IHP SG13G2, built on sg13_lv devices only. A Banba bandgap core sets 300 mV, and a noninverting buffer with a gain of 2 drives VOUT into up to 5 pF. The buffer's input stage holds four PMOS pairs that take turns under a ring counter, so that each device is on for a quarter of the time and its slow traps are reset while it rests with zero gate-source voltage. The measured figures are in the results table of the README, each with the bench, corner and netlist that made it.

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

## Test mode

A production tester can measure each path and its static noise with the counter frozen on one pair.

1. Set TEST_SEL1 and TEST_SEL0 to the pair (0 to 3).
2. Drive TEST_FREEZE high. EN switches to that pair at once, with the clock running or stopped. While the clock runs, each rising edge loads TEST_SEL into the count.
3. Wait for VOUT to settle, then measure VOUT and its noise. Change TEST_SEL for the next pair and wait again.
4. Drive TEST_FREEZE low. With the clock running, the held pair stays on until the next rising edge, which hands over to the following pair, and the rotation goes on in order. TEST_SEL must be stable for at least one rising edge before the release. With the clock stopped during the freeze, EN returns at once to the last counted pair, and the first rising edge after the clock restarts moves to the next pair.

## Logic timing

The ring counter rota_ring is built from the kit's standard cells and routed with the stock OpenROAD flow (bench flow). The flow holds it to the constraints below. They are checked with the slow library (1.08 V, 125 C) and the fast library (1.32 V, -40 C), a 5% derate on cells and wires, and the extracted wires scaled 11% up at the slow corner and 11% down at the fast one.

| Pin | Constraint | Value |
| --- | --- | --- |
| CLK_ROT | Period | 500 ns (2 MHz) |
| CLK_ROT | Uncertainty, setup and hold | 0.5 ns and 0.1 ns |
| Every input | Driver | sg13g2_buf_1 |
| TEST_FREEZE, TEST_SEL1, TEST_SEL0 | Change after a rising edge of CLK_ROT | 0 to 100 ns |
| RST_N | Change relative to CLK_ROT | Any time |
| RST_N | Delay to the synchronizer's clear pins | 20 ns at most |
| EN0 to EN3 | Settled before the next rising edge of CLK_ROT | 100 ns |
| EN0 to EN3 | Load | 10 fF (an sg13g2_buf_2 input and its wire) |

You can change a test pin outside its window, because every count state decodes to exactly one pair. A freeze released near a rising edge can then leave either of the two neighbouring pairs on.
