* cenra bias generator

.subckt cenra_bias vdd vss iref pd vcm vbi vbg vbb vref ready

* power-down inverter
* long pull-up: with pd high it leaks 45 pA at ff_hot, and ready takes 35 us to rise at tt
xinv_p ready pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum device, holds ready low against that leak
xinv_n ready pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference
* 10 units at iref (0.25 nA/um)
xref iref vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
* metal-1 strap, the iref pin is the gate line
rstrap iref vbg sky130_fd_pr__res_generic_m1 w=0.5 l=10
* park switch, off leakage 0.03 % of iref at tt and 1.5 % at ff_hot
xpark_vbg vbg ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nmos mirror for the input-stage reference
* two units in one w=8 device, 1.8 nA at tt: a single w=4 finger falls into another model bin and carries 1.5 times more
xfeed nbias vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* diode, five units w=4 l=2 at 0.37 nA (0.09 nA/um) to hold nbias at 0.2 V and leave the feeder 0.1 V
xdiode1 nbias nbias foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode2 nbias nbias foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode3 nbias nbias foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode4 nbias nbias foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode5 nbias nbias foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink, seven units for 2.5 nA: the feeder sees 0.1 V against the core's 0.15 V and the sink
* less than the diode, which costs about 10 % of current, so the ratio is 7:5 rather than 5:4
xsink1 vbi nbias foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 vbi nbias foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 vbi nbias foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink4 vbi nbias foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink5 vbi nbias foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink6 vbi nbias foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink7 vbi nbias foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input-stage reference
* half of one input device at 2.5 nA (0.1 nA/um), n-well on vcm
xref_input vbi vbi vdd vcm sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
* park switch, off leakage 0.1 % of 2.5 nA at tt
xpark_vbi vbi ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* well bias
* 1.6 nA at tt (0.1 nA/um): 75 nS on vbb against 0.8 nA of source junction current at ff_hot,
* and a 40 us time constant with the 3 pF of the core's wells
xwell_top vbb vbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xwell_bottom foot foot vbb vbb sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* park switch: the wells go to vdd in power-down, which stops the junction current
xpark_vbb vbb ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* footer
* carries the mirror and the well stack (6 nA at tt) with a 6 mV drop, and leaks 75 pA at ff_hot
xfoot foot ready vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference level
* a symmetric pair of diode-connected pmos, each in an n-well on its own source, so
* vref = vdd/2 for any current; 2 nA at tt gives about 12 Mohm, stiff against the
* error amplifier's well junctions and the hold switches that hang on it
xvref_top vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xvref_bottom vss vss vref vref sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* these caps set vdd/2 while vdd ramps, ahead of the pair
xcap_up vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcap_down vref vss vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cpdb ready vss 5f
cnbias nbias vss 5f
cfoot foot vss 5f

.ends cenra_bias
