* rota rotate bench
.include $ROOT/spice/rota_analog.sp
.include $ROOT/spice/rota_top.sp

vdd vdd 0 {vdd}

* rotation clock, 1 MHz with 1 ns edges through 100 ohm
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk_rot 100

* reset released at 0.3 us
vreset reset_source 0 pwl(0 0 0.3u 0 0.301u {vdd})
rreset reset_source rst_n 100

* test pins held low
xtie_freeze freeze vdd 0 sg13g2_tielo
xtie_sel1 sel1 vdd 0 sg13g2_tielo
xtie_sel0 sel0 vdd 0 sg13g2_tielo

xdut vdd 0 vout clk_rot rst_n freeze sel1 sel0 rota_top

* customer load
cload vout 0 5p

.control
save v(vout) v(xdut.xanalog.vref) v(xdut.xanalog.va) i(vdd)

* The co-simulated logic runs once a session, so the operating point is read from the
* first point of the transient.
tran 1n 16u 0 2n
let vref_op = v(xdut.xanalog.vref)[0]
let va_op = v(xdut.xanalog.va)[0]
let idd_op = -i(vdd)[0]
let op_ok = (vref_op gt 0.25) and (vref_op lt 0.35) and (va_op gt 0.5) and (va_op lt 0.95) and (idd_op gt 50e-6) and (idd_op lt 400e-6)
if op_ok
  echo "operating point in range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A"
  wrdata rotate.txt v(vout)
else
  echo "operating point out of range: VREF $&vref_op V, VA $&va_op V, supply $&idd_op A, figures void"
end
.endc
.end
