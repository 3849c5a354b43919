* The cells of bench noise
* rota_buffer, extracted by Magic
.subckt rota_buffer VDD VSS INP OUT VREST IB EN0 EN1 EN2 EN3
.ends
