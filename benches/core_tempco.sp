* rota core tempco bench

* operating point guess
* The nodesets name the nets and instances of rota_analog, so the nets and instances below
* carry the same names.
.include $ROOT/spice/rota_guess_temperature.sp
.include $ROOT/spice/rota_core_guess.sp

* supply
vdd vdd 0 {vdd}

* start-up, core and amplifier, wired as in rota_analog
xstartup vdd 0 pg va rota_startup
xcore vdd 0 pg va vb vref vrest ib_amp ib_buf rota_core
xamp vdd 0 vb va pg ib_amp rota_core_amp

* buffer bias diode on IB_BUF
xmn_ib ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=4u ng=1

.control
* guide the core for 27 C
alterparam rota_op_temp=27
reset
save v(vref) v(va) i(vdd)

* Check the state with a one-point sweep at 27 C. An op would solve at the corner temperature,
* where the 27 C guess does not hold.
dc temp 27 27.5 1
let vref_op = v(vref)
let va_op = v(va)
let idd_op = -i(vdd)
let op_ok = (vref_op gt 0.25) and (vref_op lt 0.35) and (va_op gt 0.5) and (va_op lt 0.95) and (idd_op gt 30e-6) and (idd_op lt 150e-6)
if op_ok
  echo "operating point in range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A"

  * Sweep outward from 27 C in two runs, each from the nodeset after a reset. A sweep that
  * starts at -40 C can leave the running state of the core.
  reset
  save v(vref)
  dc temp 27 -40.001 -2.68
  wrdata core_tempco_down.txt v(vref)

  * sweep up
  reset
  save v(vref)
  dc temp 27 85.001 2.32
  wrdata core_tempco_up.txt v(vref)
else
  echo "operating point out of range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A, figures void"
end
.endc
.end
