* rota_buffer as an extracted netlist names it
.subckt rota_buffer VDD VSS INP OUT VREST IB EN0 EN1 EN2 EN3
X0 xpair0_pda xpair0_gatea xpair0_source xpair0_source sg13_lv_pmos ad=2.5p pd=10.5u as=2.5p ps=10.5u w=10u l=1u
X1 VSS da da VSS sg13_lv_nmos ad=1.5p pd=6.5u as=1.5p ps=6.5u w=6u l=1u
X2 OUT fb VSS rppd l=57.5u w=0.5u
X3 xpair0_tail vbp VDD VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=2u
Rfloat0 net_0_2_0_61 0 1e15
Cw0 EN0 VSS 5.86933e-15
.ends
