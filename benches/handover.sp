* rota buffer hand-over bench
.include $ROOT/spice/rota_buffer.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* core stand-in: VREF through R3 with C_REF, VREST through a lower impedance
vref_source vref_ideal 0 0.3
xrref vref_ideal inp 0 rppd w=0.5u l=57.5u
xcref1 inp 0 cap_cmim w=67u l=67u
xcref2 inp 0 cap_cmim w=67u l=67u
xcref3 inp 0 cap_cmim w=67u l=67u
vrest_source vrest_ideal 0 0.3
xrrest vrest_ideal vrest 0 rppd w=0.5u l=19u
xcrest1 vrest 0 cap_cmim w=58u l=58u
xcrest2 vrest 0 cap_cmim w=58u l=58u

* bias current from the core
ibias vdd ib 2u

* pair 0 hands over to pair 1 at 3 us through the standard-cell buffers
ven0 en0_source 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
ven1 en1_source 0 pwl(0 0 3u 0 3.001u {vdd})
ren0 en0_source en0_a 1k
ren1 en1_source en1_a 1k
xbuf0 en0 en0_a vdd 0 sg13g2_buf_1
xbuf1 en1 en1_a vdd 0 sg13g2_buf_1
xbuf2 en2 0 vdd 0 sg13g2_buf_1
xbuf3 en3 0 vdd 0 sg13g2_buf_1

xbuffer vdd 0 inp out vrest ib en0 en1 en2 en3 rota_buffer

* customer load
xcload out 0 cap_cmim w=58u l=58u

* start the buffer from pair 0 on
* The listed cell is simulated from its extracted netlist, which keeps no nodeset, and its driver
* logic fails plain Newton from zero. The guess of rota_analog serves, with the temperature
* inferred from VDD.
.include $ROOT/spice/rota_guess_temperature.sp
.include $ROOT/spice/rota_buffer_guess.sp
.nodeset v(out)=0.6

* solve with KLU, which ran 13% faster than the default solver in the rotate bench
.options klu

.control
save v(out)

* limit the step to 0.5 ns
* A 0.2 ns step took three times as long. At tt and slow_cold the spike moved by 0.003 mV
* and the tail step by 0.04 points of its percentage.
tran 0.2n 4.5u 0 0.5n

* put the run on a uniform 0.2 ns grid for the post script
linearize v(out)
wrdata handover.txt v(out)
.endc
.end
