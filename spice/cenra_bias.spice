* cenra bias generator

* first stage: body-driven pmos pair, no tail, out rises with plus
* the pair gates sit on vbg, so each side follows the unit density at every corner
.subckt cenra_bias_amp vdd vss plus minus out vbg
* a quarter of an l=4 unit a side stays in weak inversion with vbg at vss, where a wider
* pair loses its gain and vbg latches low
xpair_plus diode vbg vdd plus sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair_minus out vbg vdd minus sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_in diode diode vss diode sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out out diode vss diode sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror wells on the diode node; their p-well to deep n-well junction as its zero-bias capacitance
cdw diode vdd 5e-15
cwdiode diode vss 2f
.ends cenra_bias_amp

.subckt cenra_bias vdd vss iref pd vcm vbi vbg vbb vref ready

* power-down inverter
* the pull-up's n-well is on pd, forward-biased while running: with its well on vdd it took
* milliseconds to charge the footer gates at ss_cold, and the replica sink stayed cut
xinv_p pdb pd vdd pd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_n pdb pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* footers
* a unit still carries 2 nA at ff_hot with its gate on vdd; a pmos cut would leak as much
* at ff_hot as it conducts at ss_cold, so the copies are cut on the nmos side
* wide, since its drop comes out of the copy's drain headroom at ss_cold
xfoot_rep rep_foot pdb vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6
* carries the vbi sink
xfoot_sink sink_foot pdb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* reference
* 4.25 units at 10 nA, 2.35 nA a unit, mid-window at every corner
xref iref vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=17 l=1 nf=4 ad=4.93 as=4.93 pd=36.32 ps=36.32

* copy at 1.5 times a quarter of the reference (0.375 of it), the bias of the replica sink: the pair at
* 1.5 times its first share took THD at tt from 1.04 to 0.88 % (extracted); twice the
* share starved the current cap at ss_cold and raised THD there to 3.4 %
xrep_copy rep_bias vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
* wide and well-biased on the gate, so that at ss_cold the copy's drain sits near the iref
* pin and the copy stays saturated
xrep_diode rep_bias rep_bias rep_foot rep_bias sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=64 ad=74.24 as=74.24 pd=549.12 ps=549.12
cdw_rep rep_bias vdd 4.8e-13

* regulation level
* a pair like vref's, cut in power-down: vref carries the core's hold and well leakage
* l=2, four times vref's current, against a fraction of a picoampere into the first-stage
* wells at ss_cold
* the head leaves the level on its split capacitor through power-down; with the pair's top
* on vdd the level drifted up and took milliseconds to come back after release
xlevel_head level_head pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlevel_top level level level_head level_head sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlevel_bottom level_foot level_foot level level sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* split capacitor: the level follows a supply ramp, which the pair alone takes milliseconds
* to do at ss_cold, and holds while vbg couples through the first-stage gates
xlevel_up vdd level sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xlevel_down level vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xlevel_cut level_foot pdb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbi sink bias
xsink_copy sink_bias vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_diode sink_bias sink_bias sink_foot sink_bias sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
cdw_sink sink_bias vdd 3e-14

* reference loop
xamp_ref vdd vss level iref ref_first vbg cenra_bias_amp

* second stage, an inverter on the first-stage output
* at ss_cold vbg sits 2 to 3 mV above vss, where the pull-down is in triode and only its gate
* can move the current, so the pull-down is driven rather than a fixed sink
* the pull-down's p-well is tied to its gate: the forward body gives it several times the
* current at ss_cold and slews vbg after release; at ff_hot its gate, and so its well, is low
xref_down vbg_drive ref_first vss ref_first sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=1.16 pd=10.58 ps=5.29
cdw_down ref_first vdd 1.5e-14
* two long narrow pull-ups keep the crossover current, and so the second-stage gain, low at
* tt and ff_hot; a stronger pull-up left the vbg loop without phase margin there
xref_up vbg_drive ref_first up_mid vbb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xref_up_head up_mid ref_first vdd vbb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* held low in power-down, so the pull-up parks vbg at vdd and the pull-down is off
xref_off ref_first pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower from the pin, body on the pin: lifts vbg when the pin flies towards vdd (vbg at
* vss, or after the kick overshoots); in regulation its gate is near or below vbg except
* at ss_cold, where it leaks a few tens of pA that the pull-down takes
xbreak vdd iref vbg_drive iref sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* metal strap, where the bench injects
rstrap_vbg vbg_drive vbg sky130_fd_pr__res_generic_m1 w=0.5 l=10
* miller capacitor across the reference: vbg is the dominant pole, not the pin with its 2 pF
* 22 pF rather than 11: the drawn core's wiring on vbg and vbb took the tt margin to 38 degrees
xcomp_ref vbg iref sky130_fd_pr__cap_mim_m3_1 w=105 l=105

* well bias
* the units need their well within a few mV of their gate at both extremes, so vbb is a
* second strap from the same driver
rstrap_vbb vbg vbb sky130_fd_pr__res_generic_m1 w=0.5 l=10

* input-pair replica
* a quarter of the core pair and its current cap, sunk by the copy above
xrep_cap rep_source vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xrep rep_drain vbi rep_source vcm sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=32 ad=37.12 as=37.12 pd=274.56 ps=274.56
xrep_sink rep_drain rep_bias rep_foot rep_bias sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=64 ad=74.24 as=74.24 pd=549.12 ps=549.12

* input-pair loop
xamp_input vdd vss level rep_drain input_first vbg cenra_bias_amp
xinput_up vbi_drive input_first vdd vbb sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* class a: a driven pull-down like the vbg loop's left this loop without phase margin at tt
* vbi cannot latch, since its sink follows vbg
xinput_down vbi_drive sink_bias sink_foot sink_bias sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rstrap_vbi vbi_drive vbi sky130_fd_pr__res_generic_m1 w=0.5 l=10
xcomp_input vbi rep_drain sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ready
* a small copy of the reference, held low in power-down; its off current there sets the size
xready_copy ready vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_off ready pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* kick goes high when pd falls, or with the supply through the capacitor below, and pulls
* vbg and vbi down; ready ends the pull-up, but kick keeps its charge until the iref pin
* rises too, since at ss_cold ready rises long before vbg reaches its level
* the pull-ups have their n-wells on their own gates, forward-biased while they conduct,
* which is what drives kick at ss_cold; the pd pair is stacked to halve its ff_hot leakage
* in power-down
xkick_p0 kick_top pd vdd pd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_p1 kick_mid pd kick_top pd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_p2 kick ready kick_mid ready sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_n1 kick pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_n2 kick ready kick_low vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_n3 kick_low iref vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* body on kick, for about seven times the current at ss_cold; the vbi sink is picoamperes there
xkick vbg kick vss kick sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=1.16 pd=10.58 ps=5.29
xkick_input vbi kick vss kick sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=1.16 pd=10.58 ps=5.29
cdw_kick kick vdd 2e-14
xkick_boost vdd kick sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* park switches
xpark_vbg vbg pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_vbi vbi pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference level
* a symmetric pair of diode-connected pmos, each in an n-well on its own source, so
* vref = vdd/2 for any current; long and narrow to cut the ff_hot current
xvref_top vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvref_bottom vss vss vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* running booster, cut in power-down: the old core's hold switches leak tens of picoamperes
* into vref at tt, which would drag the long pair 100 mV off vdd/2
* the head is two devices, since one leaked 1.6 nA into vref at ff_hot in power-down
xvref_boost_head_outer vref_outer pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvref_boost_head vref_head pd vref_outer vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvref_boost_top vref vref vref_head vref_head sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvref_boost_bottom vref_foot vref_foot vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvref_boost_cut vref_foot pdb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* these caps set vdd/2 while vdd ramps, ahead of the pair
xcap_up vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcap_down vref vss vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cwfirst ref_first vss 2f
cwinput input_first vss 2f
cwpdb pdb vss 5f
cwkick kick vss 2f
cwready ready vss 5f
cwrepfoot rep_foot vss 5f
cwsinkfoot sink_foot vss 5f
cwkicklow kick_low vss 1f
cwrep rep_drain vss 5f
cwlevel level vss 5f
cwlevelhead level_head vss 1f
cwvrefhead vref_head vss 1f
cwvrefouter vref_outer vss 1f
cwkicktop kick_top vss 1f
cwupmid up_mid vss 1f
cwvreffoot vref_foot vss 1f

.ends cenra_bias
