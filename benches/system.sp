* rota system bench
.include $ROOT/spice/rota_analog.sp
.include $ROOT/spice/rota_top.sp

* supply ramp over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})

* RST_N follows the supply, low from 52 to 53.2 us
vreset reset_source 0 pwl(0 0 10u {vdd} 52u {vdd} 52.001u 0 53.2u 0 53.201u {vdd})
rreset reset_source rst_n 100

* CLK_ROT at 1 MHz from 52.5 to 63.5 us, stopped, then again from 70 us
* The two trains are in series, so the clock is their sum.
vclk_first clk_source clk_second pulse(0 {vdd} 52.5u 1n 1n 499n 1u 12)
vclk_second clk_second 0 pulse(0 {vdd} 70u 1n 1n 499n 1u 2)
rclk clk_source clk_rot 100

* TEST_FREEZE high from 57.8 to 61.8 us with the clock running, and from 64.8 to 68.8 us with it stopped
vfreeze freeze_source 0 pwl(0 0 57.8u 0 57.801u {vdd} 61.8u {vdd} 61.801u 0
+ 64.8u 0 64.801u {vdd} 68.8u {vdd} 68.801u 0)
rfreeze freeze_source test_freeze 100

* TEST_SEL steps through pairs 0 to 3 every 1 us in each freeze
* It returns to 0 at 64.3 us, before the second freeze starts.
vsel1 sel1_source 0 pwl(0 0 59.8u 0 59.801u {vdd} 64.3u {vdd} 64.301u 0 66.8u 0 66.801u {vdd})
vsel0 sel0_source 0 pwl(0 0 58.8u 0 58.801u {vdd} 59.8u {vdd} 59.801u 0 60.8u 0 60.801u {vdd}
+ 64.3u {vdd} 64.301u 0 65.8u 0 65.801u {vdd} 66.8u {vdd} 66.801u 0 67.8u 0 67.801u {vdd})
rsel1 sel1_source test_sel1 100
rsel0 sel0_source test_sel0 100

xdut vdd 0 vout clk_rot rst_n test_freeze test_sel1 test_sel0 rota_top

* customer load
cload vout 0 5p

* solve with KLU, which ran 13% faster than the default solver in the rotate bench
.options klu

.control
save v(vout)

* run with the trtol of a plain deck
* The XSPICE bridges lower trtol to 1. With KLU, a trtol of 4 took two thirds of the time at
* tt, and VOUT moved by 0.01 mV.
set xtrtol=4
tran 2n 71.5u 0 20n

* Settled windows for the post script, each opened an allowance after the event before it:
*   50.0 to 55.5 us  power-up and reset, 50 us from the start of the ramp (the specification's start-up time)
*   56.5 to 57.8 us  rotation, 1 us after its first hand-over at 55.5 us
*   58.3 to 61.8 us  frozen on pairs 0, 1, 2, 3 with the clock running, 0.5 us after each step
*   62.3 to 64.8 us  released, rotating from pair 3 until the clock stops on pair 1 at 64 us
*   65.3 to 68.8 us  frozen on pairs 0, 1, 2, 3 with the clock stopped, 0.5 us after each step
*   69.3 to 70.0 us  released, back on pair 1
*   70.5 to 71.5 us  rotation resumed
wrdata system.txt v(vout)
.endc
.end
