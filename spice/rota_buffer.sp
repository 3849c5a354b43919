* rota switched-pair buffer

* bias from IB
.subckt rota_buffer_bias VDD VSS IB VBP VBN_DRIVER VBP_DRIVER
* IB diode, 2 uA, gm/ID about 15 to 18, sets the IB pin near an NMOS VGS
xmn_ib IB IB VSS VSS sg13_lv_nmos w=4u l=4u ng=1
* copy into the PMOS diode, 2 uA
xmn_copy VBP IB VSS VSS sg13_lv_nmos w=4u l=4u ng=1
* PMOS diode, 1 uA/um at L = 2 um, gm/ID about 8 to 10, Vdsat near 0.15 V
xmp_diode VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* driver bias, 1 uA each way, at the densities of the diodes above
* The starve devices of the drivers kick their gate lines at every edge. They get lines of
* their own, so the kicks stay off VBP, which sets the tails and the second stage.
xmp_driver VBN_DRIVER VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1
xmn_driver VBN_DRIVER VBN_DRIVER VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xmn_driver_copy VBP_DRIVER VBN_DRIVER VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xmp_driver_diode VBP_DRIVER VBP_DRIVER VDD VDD sg13_lv_pmos w=1u l=2u ng=1
.ends rota_buffer_bias

* static CMOS cells of the driver
.subckt rota_buffer_inv VDD VSS A Y
xmp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends rota_buffer_inv

.subckt rota_buffer_nor VDD VSS A B Y
xmpa mid A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmpb Y B mid VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnb Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends rota_buffer_nor

* inverter for a slow ramp
* Long narrow channels keep its crossbar current to a few uA while the ramp passes and its
* gate to about 6 fF, which the load ramp capacitor leaves out.
.subckt rota_buffer_sense VDD VSS A Y
xmp Y A VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
xmn Y A VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
.ends rota_buffer_sense

* current-starved inverter, both edges limited to the tail bias current
.subckt rota_buffer_starved VDD VSS VBN VBP A Y
* starve devices copy the bias diodes, 2 uA each way
xmp_starve top VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmp Y A top VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmn Y A bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn_starve bottom VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1
.ends rota_buffer_starved

* delay step tracking the tail current, some tens of ns for each 7 um by 7 um capacitor
* Two starved stages in a row give every edge one NMOS-limited and one PMOS-limited
* transition, so rising and falling EN edges are delayed alike.
.subckt rota_buffer_delay VDD VSS VBN VBP A Y YB side=7u
xfirst VDD VSS VBN VBP A first rota_buffer_starved
xcfirst first VSS cap_cmim w={side} l={side}
xsecond VDD VSS VBN VBP first second rota_buffer_starved
xcsecond second VSS cap_cmim w={side} l={side}
xsquare VDD VSS second YB rota_buffer_inv
xout VDD VSS YB Y rota_buffer_inv
.ends rota_buffer_delay

.subckt rota_buffer_nand VDD VSS A B Y
xmpa Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpb Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmna Y A mid VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmnb mid B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends rota_buffer_nand

* ramp driver, fast fall and slow rise
* The slow rise makes the outgoing and incoming drains trade places while their gates
* move only a few millivolts per nanosecond, so a skew between two drivers does little.
.subckt rota_buffer_ramp VDD VSS VBN VBP A Y side=7u
* pull-up at a quarter of the bias current
* The starve devices sit next to the output, so no charged inner node steps the ramp at its start.
* The slow pull-up keeps the skew of about 1.5 ns between two drivers at slow_cold to a few mV
* where the drains split.
xmp top A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmp_starve Y VBP top VDD sg13_lv_pmos w=1u l=4u ng=1
xmn_starve Y VBN bottom VSS sg13_lv_nmos w=4u l=4u ng=1
xmn bottom A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcramp Y VSS cap_cmim w={side} l={side}
.ends rota_buffer_ramp

* driver of one pair
.subckt rota_buffer_driver VDD VSS EN VBN VBP TAILN TAILP CSREST GIN GREST GLN GDN

* phase 1 and phase 2 delays
* Phase 2 starts once the phase 1 ramps have settled and no later, because both pairs split
* their drains in between and the switch mismatch acts as an input offset for that time.
xd1 VDD VSS VBN VBP EN d1 d1b rota_buffer_delay side=7u
xd3 VDD VSS VBN VBP d1 d3 d3b rota_buffer_delay side=7.5u

* drain crossfade
* GLN falls at d1 on a rise and rises at d3 on a fall, and GDN does the opposite. The
* incoming and outgoing pairs see the same two ramps with their roles swapped, so their
* load shares add up to one tail at every instant.
xglnand VDD VSS d1b d3b glpre rota_buffer_nand
xgl VDD VSS VBN VBP glpre GLN rota_buffer_ramp side=6.7u
xgdnand VDD VSS d1 d3 gdpre rota_buffer_nand
xgd VDD VSS VBN VBP gdpre GDN rota_buffer_ramp

* gates, tail and source rest from the load ramp
* The gates leave VREST once the falling load ramp is half way, before the incoming
* drains reach the load. The tail leaves and the gates and source return to VREST once
* the rising load ramp is half way, after the outgoing drains have gone to the dump.
xload VDD VSS GLN GIN rota_buffer_sense
xgrest VDD VSS GIN GREST rota_buffer_inv
xtail VDD VSS EN GIN TAILN rota_buffer_nor
xtailp VDD VSS TAILN TAILP rota_buffer_inv
xcsrest VDD VSS TAILP CSREST rota_buffer_inv
.ends rota_buffer_driver

* one switched PMOS pair with its tail
.subckt rota_buffer_pair VDD VSS INP FB VREST VBP DA DB TAILN TAILP CSREST GIN GREST GLN GDN
* tail, 6 uA, three copies of the bias diode, saturated down to about 0.15 V
xmtail1 tail VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmtail2 tail VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xmtail3 tail VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1

* tail steering
xmsteer source TAILN tail VDD sg13_lv_pmos w=2u l=0.25u ng=1
xmdump VSS TAILP tail VDD sg13_lv_pmos w=2u l=0.25u ng=1

* input pair, 80 um2 each, gm/ID about 22 to 34 (fast_hot to slow_cold, weak inversion)
* The area sets the offset step between pairs, about 0.35 mV sigma at the input.
* Each bulk is tied to the common source to save headroom at slow_cold.
xma pda gatea source source sg13_lv_pmos w=80u l=1u ng=8
xmb pdb gateb source source sg13_lv_pmos w=80u l=1u ng=8

* gate and source switches
xmina gatea GIN FB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xminb gateb GIN INP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmresta gatea GREST VREST VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrestb gateb GREST VREST VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* long channel, so the released source node falls over some tens of ns and does not
* kick the shared load through the drain switches
xmrestcs source CSREST VREST VSS sg13_lv_nmos w=0.5u l=4u ng=1

* drain steering between the shared load and the dump
* The switches stay saturated, so each drain splits by gate voltage alone and the
* levels of DA, DB and the dump do not enter the split. In mid-crossfade the threshold
* step between the A and B sides is an input offset, so the switches run at gm/ID of
* about 13 to 17 and 1.9 um2 each, about half the split error of 4 um by 0.25 um. A lower W/L
* or a larger gate takes the pair out of saturation at fast_hot or couples the ramps
* into the load, which the handover tail row catches.
xmloada DA GLN pda pda sg13_lv_pmos w=2.5u l=0.75u ng=1
xmloadb DB GLN pdb pdb sg13_lv_pmos w=2.5u l=0.75u ng=1
xmdumpa VSS GDN pda pda sg13_lv_pmos w=2.5u l=0.75u ng=1
xmdumpb VSS GDN pdb pdb sg13_lv_pmos w=2.5u l=0.75u ng=1
.ends rota_buffer_pair

* shared load, second stage and divider
.subckt rota_buffer_amp VDD VSS VBP DA DB OUT FB
* mirror load, 3 uA each side, gm/ID about 23 to 36, over rppd of about 15 k
* The load does not rotate, so its flicker stays after rotation. The resistor divides the
* load's flicker and offset currents by gm*R + 1, 2.2 to 2.8, and the wide device keeps
* its VGS low, so that DA stays where the drain switches saturate (45 mV across R).
xmla DA DA SLA VSS sg13_lv_nmos w=36u l=1.25u ng=4
xrla SLA VSS VSS rppd w=0.5u l=28.75u
xmlb DB DA SLB VSS sg13_lv_nmos w=36u l=1.25u ng=4
xrlb SLB VSS VSS rppd w=0.5u l=28.75u

* second stage, 40 uA
* Its density is set so that its VGS equals the load's VGS plus the drop on the resistor,
* and DB sits within 8 mV of DA at every corner.
xm2 OUT DB VSS VSS sg13_lv_nmos w=72u l=1u ng=12
* PMOS source load, 40 uA, 20 copies of the bias diode
xmp2 OUT VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=20

* Miller compensation with its zero resistor
* The capacitor is sized for the extracted buffer with two pairs on, and the slower loop also
* takes less of the hand-over glitch to the output.
xrzero DB miller VSS rppd w=0.5u l=5.8u
xcmiller miller OUT cap_cmim w=44u l=44u

* gain of 2, 10 uA, capacitors keep the ratio flat
xrtop OUT FB VSS rppd w=0.5u l=57.5u
xrbottom FB VSS VSS rppd w=0.5u l=57.5u
xctop OUT FB cap_cmim w=36u l=36u
xcbottom FB VSS cap_cmim w=36u l=36u
.ends rota_buffer_amp

.subckt rota_buffer VDD VSS INP OUT VREST IB EN0 EN1 EN2 EN3
xbias VDD VSS IB VBP vbn_driver vbp_driver rota_buffer_bias

xdriver0 VDD VSS EN0 vbn_driver vbp_driver tailn0 tailp0 csrest0 gin0 grest0 gl0 gd0 rota_buffer_driver
xdriver1 VDD VSS EN1 vbn_driver vbp_driver tailn1 tailp1 csrest1 gin1 grest1 gl1 gd1 rota_buffer_driver
xdriver2 VDD VSS EN2 vbn_driver vbp_driver tailn2 tailp2 csrest2 gin2 grest2 gl2 gd2 rota_buffer_driver
xdriver3 VDD VSS EN3 vbn_driver vbp_driver tailn3 tailp3 csrest3 gin3 grest3 gl3 gd3 rota_buffer_driver

xpair0 VDD VSS INP FB VREST VBP DA DB tailn0 tailp0 csrest0 gin0 grest0 gl0 gd0 rota_buffer_pair
xpair1 VDD VSS INP FB VREST VBP DA DB tailn1 tailp1 csrest1 gin1 grest1 gl1 gd1 rota_buffer_pair
xpair2 VDD VSS INP FB VREST VBP DA DB tailn2 tailp2 csrest2 gin2 grest2 gl2 gd2 rota_buffer_pair
xpair3 VDD VSS INP FB VREST VBP DA DB tailn3 tailp3 csrest3 gin3 grest3 gl3 gd3 rota_buffer_pair

xamp VDD VSS VBP DA DB OUT FB rota_buffer_amp

.ends rota_buffer
