* cenra reverse nested miller compensation

.subckt cenra_compensation o1p o1m o2p o2m out

* top plate first, bottom plate on the lower-impedance node
* c1, c2 across the gain stage, 1.3 pf each, damp the output pole pair
xc1 o1p z1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2 o1m z2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* 5.5 Mohm at tt in series with c1 and c2: the zero it places below the output pole
* holds the phase margin at ff_hot
* the block has no vss, so the poly's few fF to substrate are tied to o2
xrz1 z1 o2p o2p sky130_fd_pr__res_xhigh_po w=0.35 l=750
xrz2 z2 o2m o2m sky130_fd_pr__res_xhigh_po w=0.35 l=750

* c3 out to o1p, 3.0 pf, sets the unity-gain frequency with gmb1
xc3a o1p out sky130_fd_pr__cap_mim_m3_1 w=30 l=25
xc3b o1p out sky130_fd_pr__cap_mim_m3_1 w=30 l=25

.ends cenra_compensation
