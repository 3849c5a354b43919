* rota_buffer as its schematic names it
.subckt rota_buffer_pair VDD VSS INP FB VBP DA
xma pda gatea source source sg13_lv_pmos w=60u l=1u ng=6
xmloada DA GLN pda pda sg13_lv_pmos w=4u l=0.25u ng=1
xmtail1 tail VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
.ends rota_buffer_pair

.subckt rota_buffer_amp VDD VSS DA DB OUT FB
xmla DA DA VSS VSS sg13_lv_nmos w=12u l=1u ng=2
xmlb DB DA VSS VSS sg13_lv_nmos w=12u l=1u ng=2
xrtop OUT FB VSS rppd w=0.5u
+ l=57.5u
xrbottom FB VSS VSS rppd w=0.5u l=57.5u
xrzero DB miller VSS rppd w=0.5u l=5.8u
.ends rota_buffer_amp

.subckt rota_buffer VDD VSS INP OUT VREST IB EN0 EN1 EN2 EN3
xpair0 VDD VSS INP FB VBP DA rota_buffer_pair
xpair1 VDD VSS INP FB VBP DA rota_buffer_pair
xamp VDD VSS DA DB OUT FB rota_buffer_amp
.ends rota_buffer
