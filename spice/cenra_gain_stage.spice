* cenra gain stage with pseudoresistor local cmfb

.subckt cenra_gain_stage vdd vss o1p o1m o2p o2m cm2 vbg vbb

* gate-driven nmos, 30 nA a side, body on cm2 (local loop)
* 30 nA keeps 1/gm2 low against the output pole pair, so it stays damped
* 0.125 nA/um sets vgs, and so the o1 common mode, near 0.16 V at tt
xmn2p o2p o1p vss cm2 sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92
xmn2m o2m o1m vss cm2 sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92
* p-well to deep n-well junctions, as their zero-bias capacitance (0.58 fF/um2,
* 0.037 fF/um): the kit's pw2dn diode stops every transient of the core in ngspice
cdwn cm2 vdd 4.1e-13

* pmos source loads, 30 units of the vbg mirror
xmp2p o2p vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4
xmp2m o2m vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4

* pseudoresistors o2 to cm2, gate on vbg so they conduct both ways
* about 300 Mohm each at tt: carries the forward current of the nmos source
* junctions into cm2 with a few mV of drop, and still a light load on o2
xmrp o2p vbg cm2 vbb sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrm o2m vbg cm2 vbb sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitors beside the pseudoresistors, so cm2 follows the o2 common
* mode above the pseudoresistor corner instead of adding a pole to both loops
xcrp o2p cm2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcrm o2m cm2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* wire loads
cwo2p o2p vss 5f
cwo2m o2m vss 5f
cwcm2 cm2 vss 3f

.ends cenra_gain_stage
