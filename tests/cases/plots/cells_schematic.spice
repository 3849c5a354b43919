* The cells of bench psrr
.subckt rota_buffer VDD VSS INP OUT VREST IB EN0 EN1 EN2 EN3
.ends
