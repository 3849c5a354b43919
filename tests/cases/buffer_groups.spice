* rota_buffer with one device of each role, named as an extracted netlist names them
.subckt rota_buffer VDD VSS INP OUT VREST IB EN0 EN1 EN2 EN3
* pair 0 input fingers, the second of each side drawn with drain and source swapped
X0 xpair0_pda xpair0_gatea xpair0_source xpair0_source sg13_lv_pmos w=10u l=1u
X1 xpair0_source xpair0_gatea xpair0_pda xpair0_source sg13_lv_pmos w=10u l=1u
X2 xpair0_pdb xpair0_gateb xpair0_source xpair0_source sg13_lv_pmos w=10u l=1u
X3 xpair0_source xpair0_gateb xpair0_pdb xpair0_source sg13_lv_pmos w=10u l=1u
X4 xpair0_source xpair0_source xpair0_source xpair0_source sg13_lv_pmos w=10u l=1u
* pair 0 drain, gate and source switches
X5 da gl0 xpair0_pda xpair0_pda sg13_lv_pmos w=2.5u l=0.75u
X6 VSS gd0 xpair0_pdb xpair0_pdb sg13_lv_pmos w=2.5u l=0.75u
X7 xpair0_gatea gin0 fb VSS sg13_lv_nmos w=0.5u l=0.13u
X8 xpair0_gateb grest0 VREST VSS sg13_lv_nmos w=0.5u l=0.13u
X9 xpair0_source csrest0 VREST VSS sg13_lv_nmos w=0.5u l=4u
* pair 0 tail, steering and dump
X10 xpair0_tail vbp VDD VDD sg13_lv_pmos w=2u l=2u
X11 xpair0_source tailn0 xpair0_tail VDD sg13_lv_pmos w=2u l=0.25u
X12 VSS tailp0 xpair0_tail VDD sg13_lv_pmos w=2u l=0.25u
* pair 1, inputs and tail only
X13 xpair1_pda xpair1_gatea xpair1_source xpair1_source sg13_lv_pmos w=10u l=1u
X14 xpair1_pdb xpair1_gateb xpair1_source xpair1_source sg13_lv_pmos w=10u l=1u
X15 xpair1_source tailn1 xpair1_tail VDD sg13_lv_pmos w=2u l=0.25u
X16 xpair1_tail vbp VDD VDD sg13_lv_pmos w=2u l=2u
* mirror load, second stage, divider, bias and one driver device
X17 da da VSS VSS sg13_lv_nmos w=12u l=1u
X18 db da xamp_sl VSS sg13_lv_nmos w=12u l=1u
X19 xamp_sl VSS VSS rppd w=0.5u l=5u
X20 OUT db VSS VSS sg13_lv_nmos w=144u l=1u
X21 OUT vbp VDD VDD sg13_lv_pmos w=40u l=2u
X22 OUT fb VSS rppd w=0.5u l=57.5u
X23 fb VSS VSS rppd w=0.5u l=57.5u
X24 vbp vbp VDD VDD sg13_lv_pmos w=2u l=2u
X25 tailn0 EN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 xpair0_gatea VSS 5f
Rfloat0 net_0_2_0_61 0 1e15
.ends
