* rota core loop gain
vsup vdd 0 {vdd}

* core, start-up and amplifier as in rota_analog
xstartup vdd 0 pg va rota_startup
xcore vdd 0 pg va vb vref vrest ib_amp ib_buf rota_core
xamp vdd 0 vb va pgamp ib_amp rota_core_amp

* break the loop at the amplifier output (Tian injection keeps both sides loaded)
vinj pg pgamp dc 0 ac 1
iinj 0 pgamp dc 0 ac 0

* buffer bias diode and input gate
xbias ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=4u ng=1
cgate vref 0 0.2p

* wire load estimates of rota_analog
cwire_pg pg 0 30f
cwire_vref vref 0 40f
cwire_vrest vrest 0 60f
cwire_ib_buf ib_buf 0 20f

* guide the operating point with the guess of rota_analog, by temperature and supply
* The release hysteresis of the start-up defeats source stepping, and a supply-only guess
* left tt to the transient fallback.
.param rota_op_temp={vdd < 1.2 ? 27+(vdd-1.2)*558.33 : 27+(vdd-1.2)*483.33}
.param dtemp={rota_op_temp-27}
.nodeset v(vref)=0.300 v(va)={0.645-1.451e-3*dtemp-0.49e-6*dtemp*dtemp}
+ v(vb)={0.644-1.449e-3*dtemp-0.49e-6*dtemp*dtemp} v(pg)={vdd-0.615+1.258e-3*dtemp+2.21e-6*dtemp*dtemp}
+ v(pgamp)={vdd-0.615+1.258e-3*dtemp+2.21e-6*dtemp*dtemp}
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

.control
save pg pgamp vref va vinj#branch
op
let vref_op = v(vref)
let va_op = v(va)
if vref_op > 0.25 and vref_op < 0.35 and va_op > 0.5 and va_op < 0.95
  * inject a voltage, then a current
  ac dec 20 10 200meg
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 200meg
  let tv = -ac1.v(pgamp)/ac1.v(pg)
  let ti = -1/i(vinj) - 1
  let t = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop.txt t
else
  echo "core is not at its operating point, loop gain not written"
end
.endc
.end
