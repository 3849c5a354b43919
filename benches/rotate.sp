* rota rotate bench
.include $ROOT/spice/rota_analog.sp
.include $ROOT/spice/rota_top.sp

vdd vdd 0 {vdd}

* rotation clock, 1 MHz with 1 ns edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk_rot 100

* reset released at 0.3 us
vreset reset_source 0 pwl(0 0 0.3u 0 0.301u {vdd})
rreset reset_source rst_n 100

* test pins held low
xtie_freeze freeze vdd 0 sg13g2_tielo
xtie_sel1 sel1 vdd 0 sg13g2_tielo
xtie_sel0 sel0 vdd 0 sg13g2_tielo

xdut vdd 0 vout clk_rot rst_n freeze sel1 sel0 rota_top

* customer load
cload vout 0 5p

* start in the running state, pair 0 on as after reset
* The co-simulated logic holds every EN low until its first step, so EN0 is held high for the
* operating point alone. The logic drives it high 0.3 ns into the transient.
.ic v(xdut.en0)={vdd}

* guide the input and output cells
* At the slow cold corner their gates do not converge from zero, like the buffer's drivers.
.nodeset v(clk_rot)=0 v(rst_n)=0 v(freeze)=0 v(sel1)=0 v(sel0)=0 v(xtie_freeze.net1)={vdd}
+ v(xtie_freeze.net3)=0 v(xtie_sel1.net1)={vdd} v(xtie_sel1.net3)=0 v(xtie_sel0.net1)={vdd} v(xtie_sel0.net3)=0
+ v(xdut.clk_in)=0 v(xdut.rst_in)=0 v(xdut.freeze_in)=0 v(xdut.sel1_in)=0 v(xdut.sel0_in)=0
+ v(xdut.xin_clk.net1)={vdd} v(xdut.xin_rst.net1)={vdd} v(xdut.xin_freeze.net1)={vdd}
+ v(xdut.xin_sel1.net1)={vdd} v(xdut.xin_sel0.net1)={vdd} v(xdut.xout0.net1)={vdd} v(xdut.xout1.net1)={vdd}
+ v(xdut.xout2.net1)={vdd} v(xdut.xout3.net1)={vdd} v(xdut.en1)=0 v(xdut.en2)=0 v(xdut.en3)=0

* factor with KLU
* With the schematic core, KLU failed the operating points of fast_hot samples 4 and 5. On the
* extracted blocks all 48 operating points converged with it, and a run at tt gave the same
* figures as the default solver in a quarter less time. KLU breaks .noise, which this deck does
* not run.
.options klu

.control
save v(vout) v(xdut.xanalog.vref) v(xdut.xanalog.va) i(vdd)

* stop on a failed operating point
* A transient operating point leaves the core short of its balance, so it is not used.
optran 1 1 1 0 1u 0

* run two rotations after every pair has had its first turn
* The XSPICE bridges lower trtol to 1. A trtol of 4 and a 20 ns step need less than half the
* time points, and the figures stayed within 0.05 mV of a 16 us run with trtol 1 and 2 ns.
set xtrtol=4
tran 1n 13u 0 20n
rusage totiter traniter tranpoints accept rejected trantime

* check the operating point
* The co-simulated logic runs once a session, so the operating point is read from the
* first point of the transient.
let vref_op = v(xdut.xanalog.vref)[0]
let va_op = v(xdut.xanalog.va)[0]
let idd_op = -i(vdd)[0]
let op_ok = (vref_op gt 0.25) and (vref_op lt 0.35) and (va_op gt 0.5) and (va_op lt 0.95) and (idd_op gt 50e-6) and (idd_op lt 400e-6)
if op_ok
  echo "operating point in range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A"
  wrdata rotate.txt v(vout)
else
  echo "operating point out of range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A, figures void"
end
.endc
.end
