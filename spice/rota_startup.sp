* rota start-up
.subckt rota_startup VDD VSS PG VA

* replica of the VB branch at 0.59 uA (1/18.6 of the core current), degenerated like the core sources
* R_P is 10 % low so that BP stays under VA in the dead zone. R_B is twice its scaled value, so that BP passes VA near 88 % of the nominal current.
xms1 BP PG SB VDD sg13_lv_pmos w=12.8u l=4u ng=1
* Each bent resistor is split into straight b=0 units of one length in series, which the layout draws
* unit by unit. The units hold the resistance of the bent device within 0.01 % (R_SB 333.1 k, R_P 1.663 M, R_B 474.5 k).
xrsb_1 VDD rsb_1 VSS rppd w=0.5u l=93.42u
xrsb_2 rsb_1 rsb_2 VSS rppd w=0.5u l=93.42u
xrsb_3 rsb_2 rsb_3 VSS rppd w=0.5u l=93.42u
xrsb_4 rsb_3 rsb_4 VSS rppd w=0.5u l=93.42u
xrsb_5 rsb_4 rsb_5 VSS rppd w=0.5u l=93.42u
xrsb_6 rsb_5 rsb_6 VSS rppd w=0.5u l=93.42u
xrsb_7 rsb_6 SB VSS rppd w=0.5u l=93.42u
xrp_01 BP rp_1 VSS rppd w=0.5u l=93.27u
xrp_02 rp_1 rp_2 VSS rppd w=0.5u l=93.27u
xrp_03 rp_2 rp_3 VSS rppd w=0.5u l=93.27u
xrp_04 rp_3 rp_4 VSS rppd w=0.5u l=93.27u
xrp_05 rp_4 rp_5 VSS rppd w=0.5u l=93.27u
xrp_06 rp_5 rp_6 VSS rppd w=0.5u l=93.27u
xrp_07 rp_6 rp_7 VSS rppd w=0.5u l=93.27u
xrp_08 rp_7 rp_8 VSS rppd w=0.5u l=93.27u
xrp_09 rp_8 rp_9 VSS rppd w=0.5u l=93.27u
xrp_10 rp_9 rp_10 VSS rppd w=0.5u l=93.27u
xrp_11 rp_10 rp_11 VSS rppd w=0.5u l=93.27u
xrp_12 rp_11 rp_12 VSS rppd w=0.5u l=93.27u
xrp_13 rp_12 rp_13 VSS rppd w=0.5u l=93.27u
xrp_14 rp_13 rp_14 VSS rppd w=0.5u l=93.27u
xrp_15 rp_14 rp_15 VSS rppd w=0.5u l=93.27u
xrp_16 rp_15 rp_16 VSS rppd w=0.5u l=93.27u
xrp_17 rp_16 rp_17 VSS rppd w=0.5u l=93.27u
xrp_18 rp_17 rp_18 VSS rppd w=0.5u l=93.27u
xrp_19 rp_18 rp_19 VSS rppd w=0.5u l=93.27u
xrp_20 rp_19 rp_20 VSS rppd w=0.5u l=93.27u
xrp_21 rp_20 rp_21 VSS rppd w=0.5u l=93.27u
xrp_22 rp_21 rp_22 VSS rppd w=0.5u l=93.27u
xrp_23 rp_22 rp_23 VSS rppd w=0.5u l=93.27u
xrp_24 rp_23 rp_24 VSS rppd w=0.5u l=93.27u
xrp_25 rp_24 rp_25 VSS rppd w=0.5u l=93.27u
xrp_26 rp_25 rp_26 VSS rppd w=0.5u l=93.27u
xrp_27 rp_26 rp_27 VSS rppd w=0.5u l=93.27u
xrp_28 rp_27 rp_28 VSS rppd w=0.5u l=93.27u
xrp_29 rp_28 rp_29 VSS rppd w=0.5u l=93.27u
xrp_30 rp_29 rp_30 VSS rppd w=0.5u l=93.27u
xrp_31 rp_30 rp_31 VSS rppd w=0.5u l=93.27u
xrp_32 rp_31 rp_32 VSS rppd w=0.5u l=93.27u
xrp_33 rp_32 rp_33 VSS rppd w=0.5u l=93.27u
xrp_34 rp_33 rp_34 VSS rppd w=0.5u l=93.27u
xrp_35 rp_34 VSS VSS rppd w=0.5u l=93.27u
xrb_01 BP rb_1 VSS rppd w=0.5u l=93.17u
xrb_02 rb_1 rb_2 VSS rppd w=0.5u l=93.17u
xrb_03 rb_2 rb_3 VSS rppd w=0.5u l=93.17u
xrb_04 rb_3 rb_4 VSS rppd w=0.5u l=93.17u
xrb_05 rb_4 rb_5 VSS rppd w=0.5u l=93.17u
xrb_06 rb_5 rb_6 VSS rppd w=0.5u l=93.17u
xrb_07 rb_6 rb_7 VSS rppd w=0.5u l=93.17u
xrb_08 rb_7 rb_8 VSS rppd w=0.5u l=93.17u
xrb_09 rb_8 rb_9 VSS rppd w=0.5u l=93.17u
xrb_10 rb_9 NQB VSS rppd w=0.5u l=93.17u
xqba NQB NQB VSS VSS npn13G2 Nx=1 selft=0
xqbb NQB NQB VSS VSS npn13G2 Nx=1 selft=0
xqbc NQB NQB VSS VSS npn13G2 Nx=1 selft=0
xqbd NQB NQB VSS VSS npn13G2 Nx=1 selft=0

* comparator bias from PG, 55 nA (long, because PG sits 0.1 V lower with the degenerated core)
xms2 NT0 PG VDD VDD sg13_lv_pmos w=0.2u l=12u ng=1
xmt0 NT0 NT0 VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
xmt1 NT NT0 VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* comparator, O falls once BP rises above VA (8 um2 pair, about 2 mV offset sigma)
xmca ND VA NT VSS sg13_lv_nmos w=4u l=2u ng=1
xmcb O BP NT VSS sg13_lv_nmos w=4u l=2u ng=1
xmla ND ND VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xmlb O ND VDD VDD sg13_lv_pmos w=1u l=2u ng=1

* release flag, rail to rail
xms3 NS PG VDD VDD sg13_lv_pmos w=0.4u l=12u ng=1
xmg REL O NS VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xmk REL NT0 VSS VSS sg13_lv_nmos w=0.25u l=4u ng=1

* injection command, held high by a weak stack (about 100 nA)
xmw1 NW1 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmw2 NW2 VSS NW1 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmw3 NW3 VSS NW2 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmw4 NW4 VSS NW3 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmw5 NW5 VSS NW4 VDD sg13_lv_pmos w=0.15u l=10u ng=1
xmw6 INJ VSS NW5 VDD sg13_lv_pmos w=0.15u l=10u ng=1

* release pull-down
* Its current comes from PG, so at zero core current the stack wins and injection resumes. The 1 pF on INJ slows the release to a few us so that the loop follows it.
xmr INJ REL NR VSS sg13_lv_nmos w=1u l=0.5u ng=1
xmlim NR NT0 VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xcinj VDD INJ cap_cmim w=26u l=26u

* injectors, long and narrow for under 10 nA of leakage at fast_hot
xmpd PG INJ VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
xmva VDD INJ VA VSS sg13_lv_nmos w=0.3u l=4u ng=1
.ends rota_startup
