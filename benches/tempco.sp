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
* guide the core for this temperature
alterparam rota_op_temp=$temp
reset
save v(vout) v(xdut.vref) v(xdut.va) i(vdd)

op
let vref_op = v(xdut.vref)
let va_op = v(xdut.va)
let idd_op = -i(vdd)
let op_ok = (vref_op gt 0.25) and (vref_op lt 0.35) and (va_op gt 0.5) and (va_op lt 0.95) and (idd_op gt 50e-6) and (idd_op lt 400e-6)
if op_ok
  echo "operating point in range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A"

  * Sweep outward from the corner temperature in two runs, each starting from the checked
  * operating point. A single sweep from -40 C starts from a fresh operating point there,
  * which the core does not reach from its nodeset at every supply.
  let start = $temp
  let down_step = -(start + 40) / 25
  let up_step = (85 - start) / 25
  if down_step gt -0.5
    let down_step = -0.5
  end
  if up_step lt 0.5
    let up_step = 0.5
  end
  set down = "$&start -40.001 $&down_step"
  set up = "$&start 85.001 $&up_step"
  dc temp $down
  wrdata tempco_down.txt v(vout)

  * Clear the last solution, so that the second sweep starts from the nodeset at the corner
  * temperature and not from the far end of the first sweep.
  reset
  save v(vout)
  dc temp $up
  wrdata tempco_up.txt v(vout)
else
  echo "operating point out of range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A, figures void"
end
.endc
.end
