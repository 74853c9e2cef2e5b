* cenra ota core

.include cenra_input_stage.spice
.include cenra_gain_stage.spice
.include cenra_output_stage.spice
.include cenra_compensation.spice
.include cenra_power_down.spice

.subckt cenra_ota vdd vss inp inm out pd ready vbi vbg vbb vref

* supply cut-off for the three stages, off while pd is high
* the block's ports carry no switched rail, so the header sits here
* lvt, since a regular-vt pmos barely conducts at vsg = 0.3 V; 4 mV drop at tt
xmcut vddc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

xin vddc vss inp inm o1p o1m cmfb cm2 vbi vbg vbb vref cenra_input_stage
xgain vddc vss o1p o1m o2p o2m cm2 vbg vbb cenra_gain_stage
xout vddc vss o2p o2m out vbg cenra_output_stage
xcomp o1p o1m o2p o2m out cenra_compensation
xpd vdd vss pd ready o1p o1m o2p o2m cm2 out vref cenra_power_down

* wire load of the cut rail
cwvddc vddc vss 20f

.ends cenra_ota
