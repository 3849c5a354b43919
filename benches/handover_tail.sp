* rota buffer hand-over tail bench, schematic only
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

* buffer built from its own blocks, with ammeters between the pairs and the shared load
* The ammeters need the inner subcircuits, so this bench simulates the schematic whatever
* layout is listed. The handover bench measures the listed cell.
xbias vdd 0 ib vbp vbn_driver vbp_driver rota_buffer_bias
xdriver0 vdd 0 en0 vbn_driver vbp_driver tailn0 tailp0 csrest0 gin0 grest0 gl0 gd0 rota_buffer_driver
xdriver1 vdd 0 en1 vbn_driver vbp_driver tailn1 tailp1 csrest1 gin1 grest1 gl1 gd1 rota_buffer_driver
xdriver2 vdd 0 en2 vbn_driver vbp_driver tailn2 tailp2 csrest2 gin2 grest2 gl2 gd2 rota_buffer_driver
xdriver3 vdd 0 en3 vbn_driver vbp_driver tailn3 tailp3 csrest3 gin3 grest3 gl3 gd3 rota_buffer_driver
xpair0 vdd 0 inp fb vrest vbp dapairs dbpairs tailn0 tailp0 csrest0 gin0 grest0 gl0 gd0 rota_buffer_pair
xpair1 vdd 0 inp fb vrest vbp dapairs dbpairs tailn1 tailp1 csrest1 gin1 grest1 gl1 gd1 rota_buffer_pair
xpair2 vdd 0 inp fb vrest vbp dapairs dbpairs tailn2 tailp2 csrest2 gin2 grest2 gl2 gd2 rota_buffer_pair
xpair3 vdd 0 inp fb vrest vbp dapairs dbpairs tailn3 tailp3 csrest3 gin3 grest3 gl3 gd3 rota_buffer_pair
vload_a dapairs da 0
vload_b dbpairs db 0
xamp vdd 0 vbp da db out fb rota_buffer_amp

* customer load
xcload out 0 cap_cmim w=58u l=58u

* solve with KLU, which ran 13% faster than the default solver in the rotate bench
.options klu

.control
save v(out) i(vload_a) i(vload_b)

* limit the step to 0.5 ns
* A 0.2 ns step took three times as long. At tt and slow_cold the spike moved by 0.003 mV
* and the tail step by 0.04 points of its percentage.
tran 0.2n 4.5u 0 0.5n

* put the run on a uniform 0.2 ns grid for the post script
linearize v(out) i(vload_a) i(vload_b)
let load = i(vload_a) + i(vload_b)
wrdata handover.txt v(out) load
.endc
.end
