* rota_buffer whose pair instance misses a port
.subckt rota_buffer_pair VDD VSS INP FB
xma pda gatea source source sg13_lv_pmos w=60u l=1u ng=6
.ends rota_buffer_pair

.subckt rota_buffer VDD VSS INP OUT VREST IB EN0 EN1 EN2 EN3
xpair0 VDD VSS INP rota_buffer_pair
.ends rota_buffer
