* cenra ota core

.include cenra_input_stage.spice
.include cenra_gain_stage.spice
.include cenra_output_stage.spice
.include cenra_output_reference.spice
.include cenra_compensation.spice
.include cenra_power_down.spice

.subckt cenra_ota vdd vss inp inm out pd ready vbi vbg vbb vref

* footer drive
xmip pdb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmin pdb pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply cut-off, an nmos footer under every stage but the output stage
* its p-well takes one unit and settles where the source junction carries it, near vdd
* at ss_cold, which keeps the drop near 3 mV there with 158 units
xmfoot vssc pdb vss fb sky130_fd_pr__nfet_01v8_lvt w=632 l=1 nf=158 ad=183.28 as=183.28 pd=1355.64 ps=1355.64
xmfb fb vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfbn fb pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain-stage well to vss in power-down
* floating, it sat at 0.3 V at ff_hot and 76 mV at ss_cold, and the output mirror on
* it pulled the parked output down. Its own feed is on vbg, so nothing else drives it
* while pd is high
xmcbd cmb pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xin vdd vssc inp inm o1p o1m cmfb cm2 vbi vbg vbb vref cenra_input_stage
xgain vdd vssc o1p o1m o2p o2m cm2 vbg vbb vref cmb cenra_gain_stage
xref vdd vssc dio cmb vbg vbb ready vbo cenra_output_reference
* the output stage stays on vss. In power-down its own nmos mirror then sinks from out
* what the dio side of the pmos pair leaks, so the park driver corrects only the
* mismatch of the two leakages. Behind the footer both pushed out up
xout vdd vss o2p o2m out vbo vbg vbb dio cmb cenra_output_stage
xcomp o1p o1m o2p o2m out cenra_compensation
xpd vdd vss pd ready o1p o1m o2p o2m cm2 out vref cenra_power_down

.ends cenra_ota
