* rota tempco bench
.include $ROOT/spice/rota_analog.sp

* supply and frozen pair 0
vdd vdd 0 {vdd}
xtie0 en0 vdd 0 sg13g2_tiehi
xtie1 en1 vdd 0 sg13g2_tielo
xtie2 en2 vdd 0 sg13g2_tielo
xtie3 en3 vdd 0 sg13g2_tielo

xdut vdd 0 vout en0 en1 en2 en3 rota_analog

* customer load
cload vout 0 5p

* Hold the buffer on pair 0 at 27 C with a nodeset on its extracted nets, so that plain
* Newton converges. Without it the operating point falls back to source stepping, which can
* reach the false state of the core, or to a transient that leaves VREF unsettled. The names
* are those of the extracted netlist, so this bench needs the drawn buffer.
.nodeset v(vout)=0.6 v(xdut.xbuffer.fb)=0.3 v(xdut.xbuffer.da)=0.23 v(xdut.xbuffer.db)=0.21
+ v(xdut.xbuffer.xamp_miller)=0.21 v(xdut.xbuffer.vbp)={vdd-0.565} v(xdut.xbuffer.vbn_driver)=0.32
+ v(xdut.xbuffer.vbp_driver)={vdd-0.58} v(xdut.xbuffer.xpair0_source)=0.635
+ v(xdut.xbuffer.xpair0_tail)={vdd-0.51} v(xdut.xbuffer.xpair0_pda)=0.43
+ v(xdut.xbuffer.xpair0_pdb)=0.43 v(xdut.xbuffer.xpair0_gatea)=0.3 v(xdut.xbuffer.xpair0_gateb)=0.3
+ v(xdut.xbuffer.xpair1_source)=0.3 v(xdut.xbuffer.xpair1_tail)={vdd-0.595}
+ v(xdut.xbuffer.xpair1_gatea)=0.3 v(xdut.xbuffer.xpair1_gateb)=0.3
+ v(xdut.xbuffer.xpair2_source)=0.3 v(xdut.xbuffer.xpair2_tail)={vdd-0.595}
+ v(xdut.xbuffer.xpair2_gatea)=0.3 v(xdut.xbuffer.xpair2_gateb)=0.3
+ v(xdut.xbuffer.xpair3_source)=0.3 v(xdut.xbuffer.xpair3_tail)={vdd-0.595}
+ v(xdut.xbuffer.xpair3_gatea)=0.3 v(xdut.xbuffer.xpair3_gateb)=0.3 v(xdut.xbuffer.csrest0)=0
+ v(xdut.xbuffer.csrest1)={vdd} v(xdut.xbuffer.csrest2)={vdd} v(xdut.xbuffer.csrest3)={vdd}
+ v(xdut.xbuffer.gd0)={vdd} v(xdut.xbuffer.gd1)=0 v(xdut.xbuffer.gd2)=0 v(xdut.xbuffer.gd3)=0
+ v(xdut.xbuffer.gin0)={vdd} v(xdut.xbuffer.gin1)=0 v(xdut.xbuffer.gin2)=0 v(xdut.xbuffer.gin3)=0
+ v(xdut.xbuffer.gl0)=0 v(xdut.xbuffer.gl1)={vdd} v(xdut.xbuffer.gl2)={vdd}
+ v(xdut.xbuffer.gl3)={vdd} v(xdut.xbuffer.grest0)=0 v(xdut.xbuffer.grest1)={vdd}
+ v(xdut.xbuffer.grest2)={vdd} v(xdut.xbuffer.grest3)={vdd} v(xdut.xbuffer.tailn0)=0
+ v(xdut.xbuffer.tailn1)={vdd} v(xdut.xbuffer.tailn2)={vdd} v(xdut.xbuffer.tailn3)={vdd}
+ v(xdut.xbuffer.tailp0)={vdd} v(xdut.xbuffer.tailp1)=0 v(xdut.xbuffer.tailp2)=0
+ v(xdut.xbuffer.tailp3)=0 v(xdut.xbuffer.xdriver0_d1)={vdd} v(xdut.xbuffer.xdriver0_d1b)=0
+ v(xdut.xbuffer.xdriver0_d3)={vdd} v(xdut.xbuffer.xdriver0_d3b)=0 v(xdut.xbuffer.xdriver0_gdpre)=0
+ v(xdut.xbuffer.xdriver0_glpre)={vdd} v(xdut.xbuffer.xdriver0_xd1_first)=0
+ v(xdut.xbuffer.xdriver0_xd1_second)={vdd} v(xdut.xbuffer.xdriver0_xd3_first)=0
+ v(xdut.xbuffer.xdriver0_xd3_second)={vdd} v(xdut.xbuffer.xdriver1_d1)=0
+ v(xdut.xbuffer.xdriver1_d1b)={vdd} v(xdut.xbuffer.xdriver1_d3)=0
+ v(xdut.xbuffer.xdriver1_d3b)={vdd} v(xdut.xbuffer.xdriver1_gdpre)={vdd}
+ v(xdut.xbuffer.xdriver1_glpre)=0 v(xdut.xbuffer.xdriver1_xd1_first)={vdd}
+ v(xdut.xbuffer.xdriver1_xd1_second)=0 v(xdut.xbuffer.xdriver1_xd3_first)={vdd}
+ v(xdut.xbuffer.xdriver1_xd3_second)=0 v(xdut.xbuffer.xdriver2_d1)=0
+ v(xdut.xbuffer.xdriver2_d1b)={vdd} v(xdut.xbuffer.xdriver2_d3)=0
+ v(xdut.xbuffer.xdriver2_d3b)={vdd} v(xdut.xbuffer.xdriver2_gdpre)={vdd}
+ v(xdut.xbuffer.xdriver2_glpre)=0 v(xdut.xbuffer.xdriver2_xd1_first)={vdd}
+ v(xdut.xbuffer.xdriver2_xd1_second)=0 v(xdut.xbuffer.xdriver2_xd3_first)={vdd}
+ v(xdut.xbuffer.xdriver2_xd3_second)=0 v(xdut.xbuffer.xdriver3_d1)=0
+ v(xdut.xbuffer.xdriver3_d1b)={vdd} v(xdut.xbuffer.xdriver3_d3)=0
+ v(xdut.xbuffer.xdriver3_d3b)={vdd} v(xdut.xbuffer.xdriver3_gdpre)={vdd}
+ v(xdut.xbuffer.xdriver3_glpre)=0 v(xdut.xbuffer.xdriver3_xd1_first)={vdd}
+ v(xdut.xbuffer.xdriver3_xd1_second)=0 v(xdut.xbuffer.xdriver3_xd3_first)={vdd}
+ v(xdut.xbuffer.xdriver3_xd3_second)=0

.control
* guide the core for 27 C
alterparam rota_op_temp=27
reset
save v(vout) v(xdut.vref) v(xdut.va) i(vdd)

* Check the state at 27 C with a one-point sweep, because op would solve at the corner
* temperature, away from this guess.
dc temp 27 27.5 1
let vref_op = v(xdut.vref)
let va_op = v(xdut.va)
let idd_op = -i(vdd)
let op_ok = (vref_op gt 0.25) and (vref_op lt 0.35) and (va_op gt 0.5) and (va_op lt 0.95) and (idd_op gt 50e-6) and (idd_op lt 400e-6)
if op_ok
  echo "operating point in range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A"

  * Sweep outward from 27 C in two runs, each starting afresh from the nodeset as the check
  * did. A sweep that starts at the corner temperature needs the transient fallback at
  * -40 C, and the next point of the sweep can land on a second solution.
  reset
  save v(vout)
  dc temp 27 -40.001 -2.68
  wrdata tempco_down.txt v(vout)

  * clear the first sweep
  reset
  save v(vout)
  dc temp 27 85.001 2.32
  wrdata tempco_up.txt v(vout)
else
  echo "operating point out of range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A, figures void"
end
.endc
.end
