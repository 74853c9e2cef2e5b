* cenra core loop: bias and core, unity-gain loop broken for ac at inm

.include ../spice/cenra_bias.spice

.param vdd=0.3 iref=10n level=0.5

vdd vdd 0 {vdd}
vpd pd 0 0

* reference sink, a kit nmos mirror
vaux aux 0 {vdd}
iref_in aux nref {iref}
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* electrode on inp; inm closed to out through a dc-only path
vsrc src 0 dc {level*vdd}
rsrc src inp 100k
lfb out inm 1e12
cfb inm acin 1
vacin acin 0 dc 0 ac 1

* the input reference follows the output, as in the buffer
xbias vdd 0 iref pd out vbi vbg vbb vref ready cenra_bias
xota vdd 0 inp inm out pd ready vbi vbg vbb vref cenra_ota
cload out 0 20p

* the core's p-well junction stand-ins are left out, since in this loop they
* moved the margin by a degree at most

.control
foreach level 0.1666667 0.5 0.8333333
  alterparam level=$level
  reset
  op
  let in_mv = 1000*v(inp)
  print in_mv
  ac dec 40 0.01 1meg
  let loop = -v(out)/v(acin)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac gain_db find loop_db at=0.01
  meas ac ugf_hz when loop_db=0 cross=1
  meas ac phase_first find loop_deg when loop_db=0 cross=1
  meas ac phase_last find loop_deg when loop_db=0 cross=last
  * phase wrapped into (-360, 0], so a crossing past -180 reads as a negative margin
  let pm_first = 180 + phase_first - 360*ceil(phase_first/360)
  let pm_last = 180 + phase_last - 360*ceil(phase_last/360)
  let pm_deg = min(pm_first, pm_last)
  print pm_deg
end
.endc

.end
