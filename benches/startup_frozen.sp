* rota frozen startup bench
.include $ROOT/spice/rota_analog.sp

* supply ramp over 10 us, pair 0 held through tie cells on the same supply
vdd vdd 0 pwl(0 0 10u {vdd})
xtie0 en0 vdd 0 sg13g2_tiehi
xtie1 en1 vdd 0 sg13g2_tielo
xtie2 en2 vdd 0 sg13g2_tielo
xtie3 en3 vdd 0 sg13g2_tielo

xdut vdd 0 vout en0 en1 en2 en3 rota_analog

* customer load
cload vout 0 5p

.control
save v(vout) i(vdd)

* Start from zero with uic, as the supply does, so that no operating point is solved at 0 V.
* The largest step stays at 50 ns, because npn13G2 units stop the run near 0.4 V of supply
* at cold with a 1 us step.
tran 5n 50u 0 50n uic
wrdata startup_frozen.txt v(vout) i(vdd)
.endc
.end
