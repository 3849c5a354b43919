* rota buffer operating point guess

* hold the buffer on pair 0
* Pair 0 is on, the state after reset and in every frozen bench. The driver logic and the loop
* fail plain Newton from zero, so the loop, the bias, the pair nodes and every driver node are
* held. Analog levels follow the temperature and the supply as the core's do. Names are those
* of the schematic under an instance named xbuffer, which signoff maps onto the extracted
* netlist.
.nodeset v(xbuffer.fb)=0.3 v(xbuffer.da)={0.013*vdd+0.221-1.430e-3*dtemp-0.65e-6*dtemp*dtemp}
+ v(xbuffer.db)={0.015*vdd+0.221-1.376e-3*dtemp-0.80e-6*dtemp*dtemp} v(xbuffer.xamp.miller)={0.015*vdd+0.221-1.376e-3*dtemp-0.80e-6*dtemp*dtemp}
+ v(xbuffer.vbp)={0.967*vdd-0.528+0.789e-3*dtemp+2.26e-6*dtemp*dtemp} v(xbuffer.vbn_driver)={0.021*vdd+0.296-0.862e-3*dtemp-0.24e-6*dtemp*dtemp}
+ v(xbuffer.vbp_driver)={0.934*vdd-0.501+0.719e-3*dtemp+2.24e-6*dtemp*dtemp} v(xbuffer.xpair0.source)={0.017*vdd+0.615-1.443e-3*dtemp-2.32e-6*dtemp*dtemp}
+ v(xbuffer.xpair0.tail)={0.070*vdd+0.609-1.164e-3*dtemp-1.60e-6*dtemp*dtemp} v(xbuffer.xpair0.pda)={0.018*vdd+0.479-1.084e-3*dtemp-2.77e-6*dtemp*dtemp}
+ v(xbuffer.xpair0.pdb)={0.018*vdd+0.477-1.109e-3*dtemp-2.93e-6*dtemp*dtemp} v(xbuffer.xpair0.gatea)=0.3 v(xbuffer.xpair0.gateb)=0.3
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
