* cenra input stage and cmfb error amplifier

.subckt cenra_input_stage vdd vss inp inm o1p o1m cmfb cm2 vbi vbg vbb vref

* pair current cap
* 12 units on vbg, in triode at ss_cold; at ff_hot with in at vdd/6 the pair
* would carry several times its share at vbi = vdd, and this device saturates first
xmcap tail vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96

* body-driven pmos pair, 5 nA a side
* 64 units of w=4 l=2 each, sized for ss_cold with in at 5vdd/6, where vbi reaches vss.
* The vbi replica is a quarter of the pair and its cap, so all three change together
xmp1p o1p vbi tail inp sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=64 ad=74.24 as=74.24 pd=549.12 ps=549.12
xmp1m o1m vbi tail inm sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=64 ad=74.24 as=74.24 pd=549.12 ps=549.12

* body-driven nmos
* w/l = 64 keeps cmfb below 0.24 V at ss_cold with in at vdd/6, and a smaller device
* loses the cmfb range there. The junction areas are the shared diffusions as drawn
* (five source and four drain strips), because at ff_hot with in at 5vdd/6 the
* forward well current flows through the electrode and sets the tracking error
xmn1p o1p cmfb vss inp sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xmn1m o1m cmfb vss inm sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* error amplifier
* body-driven pmos on vref and cm2, one unit each; with their wells at mid-rail these
* run 0.45 nA at ss_cold and 6 nA at ff_hot. Two units each took the cmfb phase margin
* below 45 deg at tt and ff_hot
xmpea ea vbg vdd vref sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpeb cmfb vbg vdd cm2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror on the substrate: a driven well on cm2 would draw its junction current from the
* pseudoresistors
xmnea ea ea vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmneb cmfb ea vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* cmfb mirror gate
* a quarter of one input side, its own cap and eight pair units with the well on inp,
* into a diode at a quarter of the input nmos. The mirror then follows the pair current
* over the corners, and the error amplifier only trims it. The diode sits in the inp
* p-well so that the mirror follows the input level; on inm it would feed the output
* back around the miller capacitor
xmfc fcap vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfp cmfb vbi fcap inp sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xmned cmfb cmfb vss inp sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends cenra_input_stage
