* rota psrr bench
.include $ROOT/spice/rota_analog.sp

* supply with ripple and frozen pair 0
vdd vdd 0 dc {vdd} ac 1
xtie0 en0 vdd 0 sg13g2_tiehi
xtie1 en1 vdd 0 sg13g2_tielo
xtie2 en2 vdd 0 sg13g2_tielo
xtie3 en3 vdd 0 sg13g2_tielo

xdut vdd 0 vout en0 en1 en2 en3 rota_analog

* customer load
cload vout 0 5p

.control
* guide the operating point for the simulated temperature
* The guess infers the temperature from VDD, which holds at the main corners only. At a
* crossing such as slow transistors cold at 1.32 V it would guess 85 C.
alterparam rota_op_temp=$temp
reset
save v(vout) v(xdut.vref) v(xdut.va) v(xdut.xcore.nref) v(xdut.xcore.nrest) i(vdd)
op
let vref_op = v(xdut.vref)
let va_op = v(xdut.va)
let idd_op = -i(vdd)
let op_ok = (vref_op gt 0.25) and (vref_op lt 0.35) and (va_op gt 0.5) and (va_op lt 0.95) and (idd_op gt 50e-6) and (idd_op lt 400e-6)
if op_ok
  echo "operating point in range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A"
  let vout_mv = v(vout) * 1000
  echo "vout_mv = $&vout_mv"

  * show the drains of the VREF and rest sources against VA
  * Either drain above VA lets the supply reach VREF or VREST through its source.
  let va_mv = va_op * 1000
  let nref_mv = v(xdut.xcore.nref) * 1000
  let nrest_mv = v(xdut.xcore.nrest) * 1000
  echo "va_mv = $&va_mv"
  echo "nref_mv = $&nref_mv"
  echo "nrest_mv = $&nrest_mv"

  ac dec 10 100 1e6
  meas ac supply_gain_db find vdb(vout) at=10e3
  let psrr_db = -supply_gain_db
  echo "psrr_db = $&psrr_db"

  * write the supply gain curve for the datasheet
  wrdata psrr.txt vdb(vout)
else
  echo "operating point out of range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A, figures void"
end
.endc
.end
