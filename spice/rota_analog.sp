* rota analog blocks
.subckt rota_analog VDD VSS VOUT EN0 EN1 EN2 EN3

* start-up and core
xstartup VDD VSS PG VA rota_startup
xcore VDD VSS PG VA VB VREF VREST IB_AMP IB_BUF rota_core

* core loop: VB rises faster than VA with the current, so VB goes to the noninverting input
xamp VDD VSS VB VA PG IB_AMP rota_core_amp

* buffer
xbuffer VDD VSS VREF VOUT VREST IB_BUF EN0 EN1 EN2 EN3 rota_buffer

* wire load estimates of the core's nets, which are not drawn yet
* The buffer is drawn, and its extracted netlist carries the wiring of its own ports.
cwire_pg PG VSS 30f
cwire_vref VREF VSS 40f

* Guide the operating point to the running state, because the release hysteresis of the
* start-up defeats gmin and source stepping. Nodes that follow VBE move with temperature, and
* nodes under the PMOS sources move with VDD, so the guess needs both. A bench that knows its
* temperature sets rota_op_temp with alterparam and reset. Otherwise the corner is inferred
* from VDD (1.08 V at -40 C, 1.32 V at 85 C).
.param dtemp={rota_op_temp-27}
.nodeset v(vref)=0.300 v(va)={0.645-1.451e-3*dtemp-0.49e-6*dtemp*dtemp}
+ v(vb)={0.644-1.449e-3*dtemp-0.49e-6*dtemp*dtemp} v(pg)={vdd-0.615+1.258e-3*dtemp+2.21e-6*dtemp*dtemp}
+ v(vrest)=0.300 v(xcore.nq2)={0.590-1.644e-3*dtemp-0.52e-6*dtemp*dtemp} v(xcore.nref)=0.662
+ v(xcore.nrest)=0.662 v(xcore.s1)={vdd-0.200} v(xcore.s2)={vdd-0.200} v(xcore.s3)={vdd-0.200}
+ v(xcore.s4)={vdd-0.200} v(xcore.s5)={vdd-0.201} v(xcore.s6)={vdd-0.201}
+ v(xamp.tail)={0.05*vdd+0.363-0.105e-3*dtemp+0.36e-6*dtemp*dtemp}
+ v(xamp.ndiode)={vdd-0.473+1.193e-3*dtemp+2.19e-6*dtemp*dtemp}
+ v(xamp.x)={vdd-0.446+1.088e-3*dtemp+2.20e-6*dtemp*dtemp}
+ v(xamp.nz)={vdd-0.446+1.088e-3*dtemp+2.20e-6*dtemp*dtemp} v(xamp.sl3)={vdd-0.064} v(xamp.sl4)={vdd-0.063}
+ v(xstartup.rel)={vdd-0.058-0.414e-3*dtemp-1.42e-6*dtemp*dtemp}
+ v(xstartup.inj)={0.05*vdd-0.043+0.110e-3*dtemp+0.23e-6*dtemp*dtemp}
+ v(xstartup.bp)={0.677-1.291e-3*dtemp-0.46e-6*dtemp*dtemp}
+ v(xstartup.nqb)={0.585-1.653e-3*dtemp-0.53e-6*dtemp*dtemp}
+ v(xstartup.nt0)={0.240-1.479e-3*dtemp-0.68e-6*dtemp*dtemp}
+ v(xstartup.nt)={0.05*vdd+0.411+0.227e-3*dtemp+0.25e-6*dtemp*dtemp}
+ v(xstartup.nd)={vdd-0.334+1.530e-3*dtemp+2.26e-6*dtemp*dtemp}
+ v(xstartup.o)={0.05*vdd+0.434+0.258e-3*dtemp+0.35e-6*dtemp*dtemp}
+ v(xstartup.ns)={vdd-0.056-0.408e-3*dtemp-1.41e-6*dtemp*dtemp}
+ v(xstartup.nr)={0.05*vdd-0.043+0.109e-3*dtemp+0.23e-6*dtemp*dtemp}
+ v(xstartup.nw1)={0.90*vdd+0.053-0.141e-3*dtemp-0.40e-6*dtemp*dtemp}
+ v(xstartup.nw2)={0.80*vdd+0.100-0.294e-3*dtemp-0.83e-6*dtemp*dtemp}
+ v(xstartup.nw3)={0.70*vdd+0.138-0.463e-3*dtemp-1.28e-6*dtemp*dtemp}
+ v(xstartup.nw4)={0.60*vdd+0.160-0.661e-3*dtemp-1.78e-6*dtemp*dtemp}
+ v(xstartup.nw5)={0.45*vdd+0.214-0.915e-3*dtemp-2.39e-6*dtemp*dtemp} v(xstartup.sb)={vdd-0.200}

* Guide the buffer to pair 0 on, the state after reset and in every frozen bench. Its driver
* logic and its loop fail plain Newton from zero, and the core needs plain Newton, so the loop,
* the bias, the pair nodes and every driver node are held. The extracted netlist of the buffer
* drops any nodeset of its own, so the guess lives here. Analog levels follow the temperature
* and the supply as the core's do.
.nodeset v(vout)=0.6 v(xbuffer.fb)=0.3 v(xbuffer.da)={0.013*vdd+0.214-1.322e-3*dtemp-0.65e-6*dtemp*dtemp}
+ v(xbuffer.db)={0.015*vdd+0.193-1.422e-3*dtemp-0.80e-6*dtemp*dtemp} v(xbuffer.xamp.miller)={0.015*vdd+0.193-1.422e-3*dtemp-0.80e-6*dtemp*dtemp}
+ v(xbuffer.vbp)={0.967*vdd-0.528+0.789e-3*dtemp+2.26e-6*dtemp*dtemp} v(xbuffer.vbn_driver)={0.021*vdd+0.296-0.862e-3*dtemp-0.24e-6*dtemp*dtemp}
+ v(xbuffer.vbp_driver)={0.934*vdd-0.501+0.719e-3*dtemp+2.24e-6*dtemp*dtemp} v(xbuffer.xpair0.source)={0.017*vdd+0.615-1.443e-3*dtemp-2.32e-6*dtemp*dtemp}
+ v(xbuffer.xpair0.tail)={0.070*vdd+0.609-1.164e-3*dtemp-1.60e-6*dtemp*dtemp} v(xbuffer.xpair0.pda)={0.018*vdd+0.409-1.314e-3*dtemp-2.22e-6*dtemp*dtemp}
+ v(xbuffer.xpair0.pdb)={0.018*vdd+0.408-1.330e-3*dtemp-2.32e-6*dtemp*dtemp} v(xbuffer.xpair0.gatea)=0.3 v(xbuffer.xpair0.gateb)=0.3
+ v(xbuffer.xpair1.source)=0.3 v(xbuffer.xpair1.tail)={0.145*vdd+0.434-0.877e-3*dtemp-1.95e-6*dtemp*dtemp}
+ v(xbuffer.xpair1.gatea)=0.3 v(xbuffer.xpair1.gateb)=0.3 v(xbuffer.xpair2.source)=0.3
+ v(xbuffer.xpair2.tail)={0.145*vdd+0.434-0.877e-3*dtemp-1.95e-6*dtemp*dtemp} v(xbuffer.xpair2.gatea)=0.3 v(xbuffer.xpair2.gateb)=0.3
+ v(xbuffer.xpair3.source)=0.3 v(xbuffer.xpair3.tail)={0.145*vdd+0.434-0.877e-3*dtemp-1.95e-6*dtemp*dtemp}
+ v(xbuffer.xpair3.gatea)=0.3 v(xbuffer.xpair3.gateb)=0.3 v(xbuffer.csrest0)=0
+ v(xbuffer.csrest1)={vdd} v(xbuffer.csrest2)={vdd} v(xbuffer.csrest3)={vdd} v(xbuffer.gd0)={vdd}
+ v(xbuffer.gd1)=0 v(xbuffer.gd2)=0 v(xbuffer.gd3)=0 v(xbuffer.gin0)={vdd} v(xbuffer.gin1)=0
+ v(xbuffer.gin2)=0 v(xbuffer.gin3)=0 v(xbuffer.gl0)=0 v(xbuffer.gl1)={vdd} v(xbuffer.gl2)={vdd}
+ v(xbuffer.gl3)={vdd} v(xbuffer.grest0)=0 v(xbuffer.grest1)={vdd} v(xbuffer.grest2)={vdd}
+ v(xbuffer.grest3)={vdd} v(xbuffer.tailn0)=0 v(xbuffer.tailn1)={vdd} v(xbuffer.tailn2)={vdd}
+ v(xbuffer.tailn3)={vdd} v(xbuffer.tailp0)={vdd} v(xbuffer.tailp1)=0 v(xbuffer.tailp2)=0
+ v(xbuffer.tailp3)=0 v(xbuffer.xdriver0.d1)={vdd} v(xbuffer.xdriver0.d1b)=0
+ v(xbuffer.xdriver0.d3)={vdd} v(xbuffer.xdriver0.d3b)=0 v(xbuffer.xdriver0.gdpre)=0
+ v(xbuffer.xdriver0.glpre)={vdd} v(xbuffer.xdriver0.xd1.first)=0 v(xbuffer.xdriver0.xd1.second)={vdd}
+ v(xbuffer.xdriver0.xd3.first)=0 v(xbuffer.xdriver0.xd3.second)={vdd} v(xbuffer.xdriver1.d1)=0
+ v(xbuffer.xdriver1.d1b)={vdd} v(xbuffer.xdriver1.d3)=0 v(xbuffer.xdriver1.d3b)={vdd}
+ v(xbuffer.xdriver1.gdpre)={vdd} v(xbuffer.xdriver1.glpre)=0 v(xbuffer.xdriver1.xd1.first)={vdd}
+ v(xbuffer.xdriver1.xd1.second)=0 v(xbuffer.xdriver1.xd3.first)={vdd}
+ v(xbuffer.xdriver1.xd3.second)=0 v(xbuffer.xdriver2.d1)=0 v(xbuffer.xdriver2.d1b)={vdd}
+ v(xbuffer.xdriver2.d3)=0 v(xbuffer.xdriver2.d3b)={vdd} v(xbuffer.xdriver2.gdpre)={vdd}
+ v(xbuffer.xdriver2.glpre)=0 v(xbuffer.xdriver2.xd1.first)={vdd} v(xbuffer.xdriver2.xd1.second)=0
+ v(xbuffer.xdriver2.xd3.first)={vdd} v(xbuffer.xdriver2.xd3.second)=0 v(xbuffer.xdriver3.d1)=0
+ v(xbuffer.xdriver3.d1b)={vdd} v(xbuffer.xdriver3.d3)=0 v(xbuffer.xdriver3.d3b)={vdd}
+ v(xbuffer.xdriver3.gdpre)={vdd} v(xbuffer.xdriver3.glpre)=0 v(xbuffer.xdriver3.xd1.first)={vdd}
+ v(xbuffer.xdriver3.xd1.second)=0 v(xbuffer.xdriver3.xd3.first)={vdd}
+ v(xbuffer.xdriver3.xd3.second)=0
.ends rota_analog

.param rota_op_temp={vdd < 1.2 ? 27+(vdd-1.2)*558.33 : 27+(vdd-1.2)*483.33}
