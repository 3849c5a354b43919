* four pairs with equal wiring on every net class
.subckt rota_buffer VDD VSS INP OUT VREST IB EN0 EN1 EN2 EN3
C0 xpair0_gatea VSS 29.0f
C1 xpair1_gatea VSS 29.0f
C2 xpair2_gatea VSS 29.0f
C3 xpair3_gatea VSS 29.0f
C4 xpair0_gateb VSS 28.0f
C5 xpair1_gateb VSS 28.0f
C6 xpair2_gateb VSS 28.0f
C7 xpair3_gateb VSS 28.0f
C8 xpair0_source VSS 40.0f
C9 xpair1_source VSS 40.0f
C10 xpair2_source VSS 40.0f
C11 xpair3_source VSS 40.0f
C12 xpair0_tail VDD 14.0f
C13 xpair1_tail VDD 14.0f
C14 xpair2_tail VDD 14.0f
C15 xpair3_tail VDD 14.0f
C16 xpair0_pda VSS 16.0f
C17 xpair1_pda VSS 16.0f
C18 xpair2_pda VSS 16.0f
C19 xpair3_pda VSS 16.0f
C20 xpair0_pdb VSS 16.0f
C21 xpair1_pdb VSS 16.0f
C22 xpair2_pdb VSS 16.0f
C23 xpair3_pdb VSS 16.0f
C24 gl0 VSS 2.5e-14
C25 gl1 VSS 2.5e-14
C26 gl2 VSS 2.5e-14
C27 gl3 VSS 2.5e-14
C28 gd0 VSS 25f
C29 gd1 VSS 25f
C30 gd2 VSS 25f
C31 gd3 VSS 25f
* coupling between two nets counts on both
C32 xpair0_gatea xpair0_source 1f
C33 xpair1_gatea xpair1_source 1f
C34 xpair2_gatea xpair2_source 1f
C35 xpair3_gatea xpair3_source 1f
* a device line is read past
M0 xpair0_pda xpair0_gatea xpair0_source xpair0_source sg13_lv_pmos w=10u l=1u
.ends rota_buffer
