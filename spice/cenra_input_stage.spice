* cenra input stage and cmfb error amplifier

.subckt cenra_input_stage vdd vss inp inm o1p o1m cmfb cm2 vbi vbg vbb vref

* body-driven complementary pair, 5 nA a side
* pmos: 0.1 nA/um keeps vsg near 0.17 V at tt, L=4 for gds/id 0.45, 192 um2 for matching
xmp1p o1p vbi vdd inp sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
xmp1m o1m vbi vdd inm sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
* nmos: L=4 for gds/id 0.3, cmfb near 0.25 V at 5 nA
xmn1p o1p cmfb vss inp sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn1m o1m cmfb vss inm sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* p-well to deep n-well junctions, as their zero-bias capacitance (0.58 fF/um2,
* 0.037 fF/um): the kit's pw2dn diode stops every transient of the core in ngspice
cdwp inp vdd 2.42e-14
cdwm inm vdd 2.42e-14

* error amplifier, body-driven, 10 nA a branch
* vref on the bodies of the reference branch, cm2 on the output branch
xmpea ea vbg vdd vref sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
xmpeb cmfb vbg vdd cm2 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
xmnea ea ea vss vref sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmneb cmfb ea vss cm2 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
cdwr vref vdd 7.48e-15
cdwc cm2 vdd 7.48e-15

* cmfb is a mirror gate: a 5 nA diode at the input nmos density takes the
* error current, so the loop gain stays near 36 dB and the o1 node dominates
* the diode sits in the inp p-well, so the mirror follows the input level; on
* inm it would feed the output back around the miller capacitor
xmped cmfb vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
xmned cmfb cmfb vss inp sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads
cwo1p o1p vss 5f
cwo1m o1m vss 5f
cwcmfb cmfb vss 5f
cwea ea vss 2f

.ends cenra_input_stage
