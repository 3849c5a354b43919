* rota core operating point guess

* hold the core, its amplifier and the start-up at their running levels
* Nodes that follow VBE move with temperature, and nodes under the PMOS sources move with VDD,
* so the guess needs both. Names are relative to the instances of rota_analog.
.nodeset v(vref)=0.300 v(va)={0.645-1.451e-3*dtemp-0.49e-6*dtemp*dtemp}
+ v(vb)={0.644-1.449e-3*dtemp-0.49e-6*dtemp*dtemp} v(pg)={vdd-0.615+1.258e-3*dtemp+2.21e-6*dtemp*dtemp}
+ v(vrest)=0.300 v(xcore.nq2)={0.590-1.644e-3*dtemp-0.52e-6*dtemp*dtemp} v(xcore.nref)=0.551
+ v(xcore.nrest)=0.551 v(xcore.s1)={vdd-0.200} v(xcore.s2)={vdd-0.200} v(xcore.s3)={vdd-0.200}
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
