* cenra output-stage reference

.subckt cenra_output_reference vdd vss dio cmb vbg vbb ready vbo

* one unit into an nmos mirror, four units of pull-down on vbo
xmfeed fd vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfd fd fd vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsink vbo fd vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* current sense
* a fortieth of the output-stage diode, mirrored four times onto vbo against the
* pull-down, so the diode side settles at 40 units. A replica cannot do this with the
* wells at mid-rail: at ff_hot the stage runs with its gate above its source, where no
* diode-connected copy conducts, and at ss_cold the sink of a replica runs out of
* headroom before vbo reaches vss
xmsense sx dio vss cmb sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmsd sx sx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdrive vbo sx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

.ends cenra_output_reference
