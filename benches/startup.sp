* rota startup bench
.include $ROOT/spice/rota_analog.sp
.include $ROOT/spice/rota_top.sp

* supply ramp over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})

* Drive the pins from kit cells on a copy of the ramp, so that their levels follow VDD
* and their current stays out of the IP's supply current.
vpins pins 0 pwl(0 0 10u {vdd})
vclk clk_source 0 pulse({vdd} 0 0.5u 1n 1n 499n 1u)
xclk clk_rot clk_source pins 0 sg13g2_inv_1
vreset reset_source 0 pwl(0 {vdd} 12u {vdd} 12.001u 0)
xreset rst_n reset_source pins 0 sg13g2_inv_1
xtie_freeze freeze pins 0 sg13g2_tielo
xtie_sel1 sel1 pins 0 sg13g2_tielo
xtie_sel0 sel0 pins 0 sg13g2_tielo

xdut vdd 0 vout clk_rot rst_n freeze sel1 sel0 rota_top

* customer load
cload vout 0 5p

* solve with KLU, which ran 13% faster than the default solver in the rotate bench
.options klu

.control
save v(vout) i(vdd)

* run to 25 us with the trtol of a plain deck
* The XSPICE bridges lower trtol to 1, and a trtol of 4 left the settle time and the current
* equal at tt. A start-up that has not settled 1 us before the end of the record voids the
* figure, so this record holds the start-up to 24 us, stricter than the 50 us of the
* specification. The current is averaged over the last 8 us, all of them after the release of
* RST_N at 12 us.
set xtrtol=4
tran 2n 25u 0 20n
wrdata startup.txt v(vout) i(vdd)
.endc
.end
