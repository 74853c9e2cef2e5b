* cenra bias generator

.subckt cenra_bias vdd vss iref pd vcm vbi vbg vbb vref

* power-down inverter
* pull-up kept long: it leaks with pd high, and at ff_hot that leak is most of the block's power-down current
xinv_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum width, holds pdb low against the pull-up leak
xinv_n pdb pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire load
cpdb pdb vss 5f

* reference, 10 units carrying iref
xref iref vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
* metal strap from the iref pin to the gate line
rstrap iref vbg sky130_fd_pr__res_generic_m1 w=0.5 l=10
* park switch, small so that its off leakage stays below 1 % of iref
xpark_vbg vbg pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nmos mirror for the input-stage reference
* one unit from vbg, 1 nA
xfeed nbias vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nmos unit w=5 l=2 at 0.5 nA (0.1 nA/um) keeps nbias near 0.2 V, so the feeder keeps 0.1 V of headroom
xdiode1 nbias nbias nfoot vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiode2 nbias nbias nfoot vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sink, five units for 2.5 nA
xsink1 vbi nbias nfoot vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink2 vbi nbias nfoot vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink3 vbi nbias nfoot vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink4 vbi nbias nfoot vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink5 vbi nbias nfoot vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* wire load
cnbias nbias vss 5f

* input-stage reference, half of one input device at 2.5 nA, n-well on vcm
xref_in vbi vbi vdd vcm sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
* park switch
xpark_vbi vbi pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* well bias stack
* 1.5 nA at tt gives vbb 0.07 uS against the source junction current, which is 0.8 nA at ff_hot
xwell_top vbb vbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xwell_bot nfoot nfoot vbb vbb sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* park switch, ties the wells to vdd in power-down
xpark_vbb vbb pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* shared footer, carries the mirror and the well stack (4.5 nA at tt)
xfoot nfoot pdb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wire load
cnfoot nfoot vss 5f

* reference level
* two l=20 segments per half: 2 pA at tt and 0.2 nA at ff_hot, the one branch left on in power-down
xvref_top1 vref_top vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvref_top2 vref vref vref_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvref_bot1 vref_bot vss vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvref_bot2 vss vss vref_bot vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire loads
cvref_top vref_top vss 2f
cvref_bot vref_bot vss 2f

.ends cenra_bias
