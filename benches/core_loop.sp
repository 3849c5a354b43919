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
.include $ROOT/spice/rota_guess_temperature.sp
.include $ROOT/spice/rota_core_guess.sp
.nodeset v(pgamp)={vdd-0.615+1.258e-3*dtemp+2.21e-6*dtemp*dtemp}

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
