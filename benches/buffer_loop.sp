* rota buffer loop gain bench, schematic only
.include $ROOT/spice/rota_buffer.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* The loops are broken inside the cell, so this bench simulates the schematic whatever
* layout is listed.
* Two copies of the buffer are built from its own blocks, one frozen on pair 0 and one
* held half way through the hand-over from pair 0 to pair 1. Each loop is broken between
* the divider tap and the gates of its pairs, where the gates load the tap with a few
* hundred fF against a tap impedance of about 15 kOhm.

* frozen copy
vref_frozen vref_frozen_ideal 0 0.3
xrref_frozen vref_frozen_ideal inp_frozen 0 rppd w=0.5u l=57.5u
xcref_frozen1 inp_frozen 0 cap_cmim w=67u l=67u
xcref_frozen2 inp_frozen 0 cap_cmim w=67u l=67u
xcref_frozen3 inp_frozen 0 cap_cmim w=67u l=67u
vrest_frozen vrest_frozen_ideal 0 0.3
xrrest_frozen vrest_frozen_ideal vrest_frozen 0 rppd w=0.5u l=19u
xcrest_frozen vrest_frozen 0 cap_cmim w=58u l=58u
ibias_frozen vdd ib_frozen 2u

ven_high en_high_source 0 {vdd}
ren_high en_high_source en_high_a 1k
xbuf_frozen0 en_frozen0 en_high_a vdd 0 sg13g2_buf_1
xbuf_frozen1 en_frozen1 0 vdd 0 sg13g2_buf_1
xbuf_frozen2 en_frozen2 0 vdd 0 sg13g2_buf_1
xbuf_frozen3 en_frozen3 0 vdd 0 sg13g2_buf_1

xbias_frozen vdd 0 ib_frozen vbp_frozen vbn_driver_frozen vbp_driver_frozen rota_buffer_bias
xdriver_frozen0 vdd 0 en_frozen0 vbn_driver_frozen vbp_driver_frozen tn_f0 tp_f0 cr_f0 gi_f0 gr_f0 gl_f0 gd_f0 rota_buffer_driver
xdriver_frozen1 vdd 0 en_frozen1 vbn_driver_frozen vbp_driver_frozen tn_f1 tp_f1 cr_f1 gi_f1 gr_f1 gl_f1 gd_f1 rota_buffer_driver
xdriver_frozen2 vdd 0 en_frozen2 vbn_driver_frozen vbp_driver_frozen tn_f2 tp_f2 cr_f2 gi_f2 gr_f2 gl_f2 gd_f2 rota_buffer_driver
xdriver_frozen3 vdd 0 en_frozen3 vbn_driver_frozen vbp_driver_frozen tn_f3 tp_f3 cr_f3 gi_f3 gr_f3 gl_f3 gd_f3 rota_buffer_driver
xpair_frozen0 vdd 0 inp_frozen fbg_frozen vrest_frozen vbp_frozen da_frozen db_frozen tn_f0 tp_f0 cr_f0 gi_f0 gr_f0 gl_f0 gd_f0 rota_buffer_pair
xpair_frozen1 vdd 0 inp_frozen fbg_frozen vrest_frozen vbp_frozen da_frozen db_frozen tn_f1 tp_f1 cr_f1 gi_f1 gr_f1 gl_f1 gd_f1 rota_buffer_pair
xpair_frozen2 vdd 0 inp_frozen fbg_frozen vrest_frozen vbp_frozen da_frozen db_frozen tn_f2 tp_f2 cr_f2 gi_f2 gr_f2 gl_f2 gd_f2 rota_buffer_pair
xpair_frozen3 vdd 0 inp_frozen fbg_frozen vrest_frozen vbp_frozen da_frozen db_frozen tn_f3 tp_f3 cr_f3 gi_f3 gr_f3 gl_f3 gd_f3 rota_buffer_pair
xamp_frozen vdd 0 vbp_frozen da_frozen db_frozen out_frozen fb_frozen rota_buffer_amp
vbreak_frozen fbg_frozen fb_frozen dc 0 ac 1
xcload_frozen out_frozen 0 cap_cmim w=58u l=58u

* mid-crossfade copy
vref_mid vref_mid_ideal 0 0.3
xrref_mid vref_mid_ideal inp_mid 0 rppd w=0.5u l=57.5u
xcref_mid1 inp_mid 0 cap_cmim w=67u l=67u
xcref_mid2 inp_mid 0 cap_cmim w=67u l=67u
xcref_mid3 inp_mid 0 cap_cmim w=67u l=67u
vrest_mid vrest_mid_ideal 0 0.3
xrrest_mid vrest_mid_ideal vrest_mid 0 rppd w=0.5u l=19u
xcrest_mid vrest_mid 0 cap_cmim w=58u l=58u
ibias_mid vdd ib_mid 2u

* hold the driver outputs of pairs 0 and 1 in the middle of the hand-over
* Both tails are in, both pairs see the inputs, and every drain switch is on, so each pair
* gives half its current to the shared load.
vlow_mid low_source 0 0
vhigh_mid high_source 0 {vdd}
rtn_m0 low_source tn_m0 1k
rtp_m0 high_source tp_m0 1k
rcr_m0 low_source cr_m0 1k
rgi_m0 high_source gi_m0 1k
rgr_m0 low_source gr_m0 1k
rgl_m0 low_source gl_m0 1k
rgd_m0 low_source gd_m0 1k
rtn_m1 low_source tn_m1 1k
rtp_m1 high_source tp_m1 1k
rcr_m1 low_source cr_m1 1k
rgi_m1 high_source gi_m1 1k
rgr_m1 low_source gr_m1 1k
rgl_m1 low_source gl_m1 1k
rgd_m1 low_source gd_m1 1k
xbuf_mid2 en_mid2 0 vdd 0 sg13g2_buf_1
xbuf_mid3 en_mid3 0 vdd 0 sg13g2_buf_1

xbias_mid vdd 0 ib_mid vbp_mid vbn_driver_mid vbp_driver_mid rota_buffer_bias
xdriver_mid2 vdd 0 en_mid2 vbn_driver_mid vbp_driver_mid tn_m2 tp_m2 cr_m2 gi_m2 gr_m2 gl_m2 gd_m2 rota_buffer_driver
xdriver_mid3 vdd 0 en_mid3 vbn_driver_mid vbp_driver_mid tn_m3 tp_m3 cr_m3 gi_m3 gr_m3 gl_m3 gd_m3 rota_buffer_driver
xpair_mid0 vdd 0 inp_mid fbg_mid vrest_mid vbp_mid da_mid db_mid tn_m0 tp_m0 cr_m0 gi_m0 gr_m0 gl_m0 gd_m0 rota_buffer_pair
xpair_mid1 vdd 0 inp_mid fbg_mid vrest_mid vbp_mid da_mid db_mid tn_m1 tp_m1 cr_m1 gi_m1 gr_m1 gl_m1 gd_m1 rota_buffer_pair
xpair_mid2 vdd 0 inp_mid fbg_mid vrest_mid vbp_mid da_mid db_mid tn_m2 tp_m2 cr_m2 gi_m2 gr_m2 gl_m2 gd_m2 rota_buffer_pair
xpair_mid3 vdd 0 inp_mid fbg_mid vrest_mid vbp_mid da_mid db_mid tn_m3 tp_m3 cr_m3 gi_m3 gr_m3 gl_m3 gd_m3 rota_buffer_pair
xamp_mid vdd 0 vbp_mid da_mid db_mid out_mid fb_mid rota_buffer_amp
vbreak_mid fbg_mid fb_mid dc 0 ac 1
xcload_mid out_mid 0 cap_cmim w=58u l=58u

.control
save v(out_frozen) v(out_mid) v(fb_frozen) v(fbg_frozen) v(fb_mid) v(fbg_mid)
op
let out_frozen_op = v(out_frozen)
let out_mid_op = v(out_mid)
let frozen_ok = (out_frozen_op gt 0.55) and (out_frozen_op lt 0.65)
let mid_ok = (out_mid_op gt 0.55) and (out_mid_op lt 0.65)
if frozen_ok and mid_ok
  echo "output at $&out_frozen_op V frozen and $&out_mid_op V in mid-crossfade"
  ac dec 40 10 1g
  let T = -v(fb_frozen) / v(fbg_frozen)
  wrdata loop_frozen.txt T
  let T = -v(fb_mid) / v(fbg_mid)
  wrdata loop_crossfade.txt T
else
  echo "output not near 600 mV ($&out_frozen_op V frozen, $&out_mid_op V mid), no loop gain written"
end
.endc
.end
