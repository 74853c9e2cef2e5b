* cenra cmfb loop: bias and core blocks, the common-mode loop broken at cm2

.include ../spice/cenra_buffer.spice

.param vdd=0.3 iref=10n level=0.5

vdd vdd 0 {vdd}
vpd pd 0 0

* reference sink, a kit nmos mirror
vaux aux 0 {vdd}
iref_in aux nref {iref}
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* closed buffer at the input level
vsrc src 0 dc {level*vdd}
rsrc src inp 100k
xbias vdd 0 iref pd out vbi vbg vbb vref ready cenra_bias

* the core as its blocks, so that cm2 can be opened between the gain stage
* and the error amplifier, whose input there is only well capacitance
xcut vddc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xin vddc 0 inp out o1p o1m cmfb cm2e vbi vbg vbb vref cenra_input_stage
xgain vddc 0 o1p o1m o2p o2m cm2 vbg vbb cenra_gain_stage
xout vddc 0 o2p o2m out vbg cenra_output_stage
xcomp o1p o1m o2p o2m out cenra_compensation
xpd vdd 0 pd ready o1p o1m o2p o2m cm2 out vref cenra_power_down
cload out 0 20p

* injection: cm2e follows cm2 at dc
vinj cm2e cm2 dc 0 ac 1

.control
foreach level 0.1666667 0.5 0.8333333
  alterparam level=$level
  reset
  op
  let in_mv = 1000*v(inp)
  print in_mv
  ac dec 40 0.01 1meg
  let loop = -v(cm2)/v(cm2e)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac cmfb_gain_db find loop_db at=0.01
  meas ac cmfb_ugf_hz when loop_db=0 cross=1
  meas ac phase_first find loop_deg when loop_db=0 cross=1
  meas ac phase_last find loop_deg when loop_db=0 cross=last
  * phase wrapped into (-360, 0], so a crossing past -180 reads as a negative margin
  let pm_first = 180 + phase_first - 360*ceil(phase_first/360)
  let pm_last = 180 + phase_last - 360*ceil(phase_last/360)
  let pm_deg = min(pm_first, pm_last)
  print pm_first pm_last pm_deg
end
.endc

.end
