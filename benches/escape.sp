* rota false state escape bench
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

* Start in the false DC state that a stepped temperature sweep reached at tt and 1.32 V:
* VREF 339 mV, VA 72 mV above NQ2, and the start-up still injecting into VA.
.ic v(xdut.vref)=0.339 v(xdut.va)=0.660 v(xdut.vb)=0.660 v(xdut.xcore.nq2)=0.588
+ v(xdut.xstartup.inj)={vdd} v(xdut.xstartup.rel)=0

.control
save v(xdut.vref) v(xdut.xstartup.inj)
tran 10n 40u 0 100n

* report where it started and where it ended
meas tran vref_start_v find v(xdut.vref) at=10n
meas tran end_v find v(xdut.vref) at=40u
meas tran inj_end_v find v(xdut.xstartup.inj) at=40u
let start_mv = vref_start_v * 1000
let vref_mv = end_v * 1000
echo "start_mv = $&start_mv"
echo "vref_mv = $&vref_mv"
echo "injection command at the end: $&inj_end_v V"
.endc
.end
