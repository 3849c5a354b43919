* rota buffer step bench
.include $ROOT/spice/rota_buffer.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* core stand-in: VREF through R3 with C_REF, VREST through a lower impedance
* The source and the bottom plates of C_REF step together, so INP steps by 1 mV at once
* and holds, while the buffer still sees R3 and C_REF at its input.
vstep step 0 pwl(0 0 1u 0 1.001u 1m 5u 1m 5.001u 0)
vref_source vref_ideal step 0.3
xrref vref_ideal inp 0 rppd w=0.5u l=57.5u
xcref1 inp step cap_cmim w=67u l=67u
xcref2 inp step cap_cmim w=67u l=67u
xcref3 inp step cap_cmim w=67u l=67u
vrest_source vrest_ideal 0 0.3
xrrest vrest_ideal vrest 0 rppd w=0.5u l=19u
xcrest1 vrest 0 cap_cmim w=58u l=58u
xcrest2 vrest 0 cap_cmim w=58u l=58u

* bias current from the core
ibias vdd ib 2u

* frozen on pair 0, then pair 1 joins at 3 us
* With both pairs on the shared load the first stage has twice the gm of one pair, more
* than at any instant of a crossfade, so the second step sees the fastest loop.
ven0 en0_source 0 {vdd}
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

.control
save v(out)
tran 0.2n 7u 0 5n
let out_op = v(out)[0]
if (out_op gt 0.55) and (out_op lt 0.65)
  echo "output at $&out_op V at the operating point"
  wrdata buffer_step.txt v(out)
else
  echo "output at $&out_op V at the operating point, not near 600 mV, figures void"
end
.endc
.end
