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

* guide the buffer, pair 0 on
* These are the flat net names of the extracted buffer (xdriver0_d1). signoff rewrites dotted
* names only below a cell that the testbench places itself, so this deck cannot run on the schematic.
.nodeset v(vout)=0.6 v(xdut.xanalog.xbuffer.fb)=0.3 v(xdut.xanalog.xbuffer.da)={0.23+(1.2-vdd)*0.68}
+ v(xdut.xanalog.xbuffer.db)={0.21+(1.2-vdd)*0.72}
+ v(xdut.xanalog.xbuffer.xamp_miller)={0.21+(1.2-vdd)*0.72}
+ v(xdut.xanalog.xbuffer.vbp)={0.635-(1.2-vdd)*1.37}
+ v(xdut.xanalog.xbuffer.vbn_driver)={0.32+(1.2-vdd)*0.47}
+ v(xdut.xanalog.xbuffer.vbp_driver)={0.62-(1.2-vdd)*1.37}
+ v(xdut.xanalog.xbuffer.xpair0_source)={0.635+(1.2-vdd)*0.72}
+ v(xdut.xanalog.xbuffer.xpair0_tail)={0.69+(1.2-vdd)*0.52}
+ v(xdut.xanalog.xbuffer.xpair0_pda)={0.43+(1.2-vdd)*0.66}
+ v(xdut.xanalog.xbuffer.xpair0_pdb)={0.43+(1.2-vdd)*0.66} v(xdut.xanalog.xbuffer.xpair0_gatea)=0.3
+ v(xdut.xanalog.xbuffer.xpair0_gateb)=0.3 v(xdut.xanalog.xbuffer.xpair1_source)=0.3
+ v(xdut.xanalog.xbuffer.xpair1_tail)={0.605+(1.2-vdd)*0.3} v(xdut.xanalog.xbuffer.xpair1_gatea)=0.3
+ v(xdut.xanalog.xbuffer.xpair1_gateb)=0.3 v(xdut.xanalog.xbuffer.xpair2_source)=0.3
+ v(xdut.xanalog.xbuffer.xpair2_tail)={0.605+(1.2-vdd)*0.3} v(xdut.xanalog.xbuffer.xpair2_gatea)=0.3
+ v(xdut.xanalog.xbuffer.xpair2_gateb)=0.3 v(xdut.xanalog.xbuffer.xpair3_source)=0.3
+ v(xdut.xanalog.xbuffer.xpair3_tail)={0.605+(1.2-vdd)*0.3} v(xdut.xanalog.xbuffer.xpair3_gatea)=0.3
+ v(xdut.xanalog.xbuffer.xpair3_gateb)=0.3
+ v(xdut.xanalog.xbuffer.csrest0)=0 v(xdut.xanalog.xbuffer.gd0)={vdd} v(xdut.xanalog.xbuffer.gin0)={vdd}
+ v(xdut.xanalog.xbuffer.gl0)=0 v(xdut.xanalog.xbuffer.grest0)=0 v(xdut.xanalog.xbuffer.tailn0)=0
+ v(xdut.xanalog.xbuffer.tailp0)={vdd} v(xdut.xanalog.xbuffer.csrest1)={vdd} v(xdut.xanalog.xbuffer.gd1)=0
+ v(xdut.xanalog.xbuffer.gin1)=0 v(xdut.xanalog.xbuffer.gl1)={vdd} v(xdut.xanalog.xbuffer.grest1)={vdd}
+ v(xdut.xanalog.xbuffer.tailn1)={vdd} v(xdut.xanalog.xbuffer.tailp1)=0
+ v(xdut.xanalog.xbuffer.csrest2)={vdd} v(xdut.xanalog.xbuffer.gd2)=0 v(xdut.xanalog.xbuffer.gin2)=0
+ v(xdut.xanalog.xbuffer.gl2)={vdd} v(xdut.xanalog.xbuffer.grest2)={vdd}
+ v(xdut.xanalog.xbuffer.tailn2)={vdd} v(xdut.xanalog.xbuffer.tailp2)=0
+ v(xdut.xanalog.xbuffer.csrest3)={vdd} v(xdut.xanalog.xbuffer.gd3)=0 v(xdut.xanalog.xbuffer.gin3)=0
+ v(xdut.xanalog.xbuffer.gl3)={vdd} v(xdut.xanalog.xbuffer.grest3)={vdd}
+ v(xdut.xanalog.xbuffer.tailn3)={vdd} v(xdut.xanalog.xbuffer.tailp3)=0
+ v(xdut.xanalog.xbuffer.xdriver0_d1)={vdd} v(xdut.xanalog.xbuffer.xdriver0_d1b)=0
+ v(xdut.xanalog.xbuffer.xdriver0_d3)={vdd} v(xdut.xanalog.xbuffer.xdriver0_d3b)=0
+ v(xdut.xanalog.xbuffer.xdriver0_gdpre)=0 v(xdut.xanalog.xbuffer.xdriver0_glpre)={vdd}
+ v(xdut.xanalog.xbuffer.xdriver0_xd1_first)=0 v(xdut.xanalog.xbuffer.xdriver0_xd1_second)={vdd}
+ v(xdut.xanalog.xbuffer.xdriver0_xd3_first)=0 v(xdut.xanalog.xbuffer.xdriver0_xd3_second)={vdd}
+ v(xdut.xanalog.xbuffer.xdriver1_d1)=0 v(xdut.xanalog.xbuffer.xdriver1_d1b)={vdd}
+ v(xdut.xanalog.xbuffer.xdriver1_d3)=0 v(xdut.xanalog.xbuffer.xdriver1_d3b)={vdd}
+ v(xdut.xanalog.xbuffer.xdriver1_gdpre)={vdd} v(xdut.xanalog.xbuffer.xdriver1_glpre)=0
+ v(xdut.xanalog.xbuffer.xdriver1_xd1_first)={vdd} v(xdut.xanalog.xbuffer.xdriver1_xd1_second)=0
+ v(xdut.xanalog.xbuffer.xdriver1_xd3_first)={vdd} v(xdut.xanalog.xbuffer.xdriver1_xd3_second)=0
+ v(xdut.xanalog.xbuffer.xdriver2_d1)=0 v(xdut.xanalog.xbuffer.xdriver2_d1b)={vdd}
+ v(xdut.xanalog.xbuffer.xdriver2_d3)=0 v(xdut.xanalog.xbuffer.xdriver2_d3b)={vdd}
+ v(xdut.xanalog.xbuffer.xdriver2_gdpre)={vdd} v(xdut.xanalog.xbuffer.xdriver2_glpre)=0
+ v(xdut.xanalog.xbuffer.xdriver2_xd1_first)={vdd} v(xdut.xanalog.xbuffer.xdriver2_xd1_second)=0
+ v(xdut.xanalog.xbuffer.xdriver2_xd3_first)={vdd} v(xdut.xanalog.xbuffer.xdriver2_xd3_second)=0
+ v(xdut.xanalog.xbuffer.xdriver3_d1)=0 v(xdut.xanalog.xbuffer.xdriver3_d1b)={vdd}
+ v(xdut.xanalog.xbuffer.xdriver3_d3)=0 v(xdut.xanalog.xbuffer.xdriver3_d3b)={vdd}
+ v(xdut.xanalog.xbuffer.xdriver3_gdpre)={vdd} v(xdut.xanalog.xbuffer.xdriver3_glpre)=0
+ v(xdut.xanalog.xbuffer.xdriver3_xd1_first)={vdd} v(xdut.xanalog.xbuffer.xdriver3_xd1_second)=0
+ v(xdut.xanalog.xbuffer.xdriver3_xd3_first)={vdd} v(xdut.xanalog.xbuffer.xdriver3_xd3_second)=0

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
