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
