* cenra output stage, differential to single-ended

.subckt cenra_output_stage vdd vss o2p o2m out vbg

* body-driven pmos, 100 units of the vbg mirror, wells on o2
* 100 nA a branch gives gmb near 0.7 uS each, output pole near 11 kHz at 20 pF
xmp3d dio vbg vdd o2p sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=100 ad=116 as=116 pd=858 ps=858
xmp3o out vbg vdd o2m sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=100 ad=116 as=116 pd=858 ps=858

* nmos mirror, bodies on o2, vgs near 0.21 V at 100 nA
xmn3d dio dio vss o2p sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6
xmn3o out dio vss o2m sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=20 ad=58 as=58 pd=411.6 ps=411.6
* p-well to deep n-well junctions, as their zero-bias capacitance (0.58 fF/um2,
* 0.037 fF/um): the kit's pw2dn diode stops every transient of the core in ngspice
cdwd o2p vdd 3.52e-13
cdwo o2m vdd 3.52e-13

* wire loads
cwdio dio vss 10f
cwout out vss 10f

.ends cenra_output_stage
