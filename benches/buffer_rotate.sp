* rota buffer rotate bench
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

* one-hot rotation at 1 MHz through the standard-cell buffers
* Pair 0 is on at the operating point, as after reset, and each pair hands over to the
* next on the microsecond with 1 ns source edges.
ven0 en0_source 0 pulse({vdd} 0 1u 1n 1n 2.999u 4u)
ven1 en1_source 0 pulse(0 {vdd} 1u 1n 1n 0.999u 4u)
ven2 en2_source 0 pulse(0 {vdd} 2u 1n 1n 0.999u 4u)
ven3 en3_source 0 pulse(0 {vdd} 3u 1n 1n 0.999u 4u)
ren0 en0_source en0_a 1k
ren1 en1_source en1_a 1k
ren2 en2_source en2_a 1k
ren3 en3_source en3_a 1k
xbuf0 en0 en0_a vdd 0 sg13g2_buf_1
xbuf1 en1 en1_a vdd 0 sg13g2_buf_1
xbuf2 en2 en2_a vdd 0 sg13g2_buf_1
xbuf3 en3 en3_a vdd 0 sg13g2_buf_1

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

.control
save v(out)

* The first rotation lets the hand-overs settle, and the ripple is taken over the next two.
tran 1n 10u 0 10n
let out_op = v(out)[0]
if (out_op gt 0.55) and (out_op lt 0.65)
  echo "output at $&out_op V at the operating point"
  wrdata buffer_rotate.txt v(out)
else
  echo "output at $&out_op V at the operating point, not near 600 mV, figures void"
end
.endc
.end
