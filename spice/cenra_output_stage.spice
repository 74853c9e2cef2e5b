* cenra output stage, differential to single-ended

.subckt cenra_output_stage vdd vss o2p o2m out vbo vbg vbb dio cmb

* shared current cap, 320 units on vbg
* in triode at ss_cold and tt; at ff_hot a pmos with its well at mid-rail carries
* several nA at vsg = 0, and this device saturates first and holds the stage near
* twice its typical current
xmt3a top vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=80 ad=92.8 as=92.8 pd=686.4 ps=686.4
xmt3b top vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=80 ad=92.8 as=92.8 pd=686.4 ps=686.4
xmt3c top vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=80 ad=92.8 as=92.8 pd=686.4 ps=686.4
xmt3d top vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=80 ad=92.8 as=92.8 pd=686.4 ps=686.4

* body-driven pmos, wells on o2, 96 units of L = 2 um a side on the output reference
xmp3d dio vbo top o2p sky130_fd_pr__pfet_01v8_lvt w=384 l=2 nf=96 ad=111.36 as=111.36 pd=823.68 ps=823.68
xmp3o out vbo top o2m sky130_fd_pr__pfet_01v8_lvt w=384 l=2 nf=96 ad=111.36 as=111.36 pd=823.68 ps=823.68

* nmos mirror on the gain stage's well
* on o2 each p-well junction would draw 7 nA and load o2 with 170 nS at ff_hot, more
* than the gain stage's own gm. cmb is forward-biased only where the stage needs it,
* at ss_cold
xmn3d dio dio vss cmb sky130_fd_pr__nfet_01v8_lvt w=800 l=2 nf=80 ad=232 as=232 pd=1646.4 ps=1646.4
xmn3o out dio vss cmb sky130_fd_pr__nfet_01v8_lvt w=800 l=2 nf=80 ad=232 as=232 pd=1646.4 ps=1646.4

* output damping
* with only wiring on out the output pole pair rings near 27 kHz, where the resistor
* loads out. At the unity-gain crossing the branch still adds most of its 7.5 pF
xrsn out snub vss sky130_fd_pr__res_xhigh_po w=0.35 l=190
xcsn1 snub vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsn2 snub vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsn3 snub vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsn4 snub vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends cenra_output_stage
