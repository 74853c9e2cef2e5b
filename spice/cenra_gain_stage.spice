* cenra gain stage with pseudoresistor cm2 sense

.subckt cenra_gain_stage vdd vss o1p o1m o2p o2m cm2 vbg vbb vref cmb

* nmos well bias
* a quarter-scale replica of the gain-stage nmos with its gate on vref, drain and well
* together on cmb: the well rises until the replica carries two units, so o1 settles
* near vdd/2. The well reaches vdd at ss_cold and vss at ff_hot, which leaves o1 near
* 0.19 and 0.10 V there
xmcb cmb vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmcbn cmb vref vss cmb sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48

* gate-driven nmos
xmn2p o2p o1p vss cmb sky130_fd_pr__nfet_01v8_lvt w=192 l=1 nf=24 ad=55.68 as=55.68 pd=397.92 ps=397.92
xmn2m o2m o1m vss cmb sky130_fd_pr__nfet_01v8_lvt w=192 l=1 nf=24 ad=55.68 as=55.68 pd=397.92 ps=397.92

* pmos source loads, eight units
xmp2p o2p vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xmp2m o2m vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* pseudoresistors o2 to cm2
* an nmos on the substrate with the gate on vdd conducts at tt and ff_hot, a pmos with
* the gate on vbg and the well on cm2 at ss_cold. With the nmos alone, the leakage of
* the cm2 hold pulls cm2 to vref at ss_cold
xmrp o2p vdd cm2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrm o2m vdd cm2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrpp o2p vbg cm2 cm2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrpm o2m vbg cm2 cm2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cm2 follows the o2 common mode above the pseudoresistor corner
xcrp o2p cm2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcrm o2m cm2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends cenra_gain_stage
