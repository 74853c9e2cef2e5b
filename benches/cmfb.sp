* cenra cmfb loop: bias and core, the common-mode loop gain from two closed-loop runs

.include ../spice/cenra_buffer.spice

.param vdd=0.3 iref=10n level=0.5 acref=1 accm=0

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
xbias vdd 0 iref pd out vbi vbg vbb vrefb ready cenra_bias
xota vdd 0 inp out out pd ready vbi vbg vbb vref cenra_ota
cload out 0 20p

* p-well to deep n-well junctions of the core, as zero-bias capacitance: the kit's
* pw2dn diode stops every transient in ngspice, and the drawn core holds no ideal parts
cdw_inp inp vdd 1.04e-13
cdw_inm out vdd 7.5e-14
cdw_cmb xota.cmb vdd 3.11e-12
cdw_fb xota.fb vdd 7.3e-13

* the loop is never opened: an ac step on vref enters at the error amplifier alone, which
* gives the rest of the loop as cm2/cmfb, and a current into cm2 gives the amplifier's
* own gain as cmfb/cm2; their product is the loop gain at the amplifier's cm2 input
vinj vref vrefb dc 0 ac {acref}
iinj 0 xota.cm2 dc 0 ac {accm}

.control
foreach level 0.1666667 0.5 0.8333333
  alterparam level=$level
  reset
  op
  let in_mv = 1000*v(inp)
  print in_mv
  alterparam acref=1
  alterparam accm=0
  reset
  ac dec 40 0.01 1meg
  let rest = v(xota.cm2)/v(xota.cmfb)
  set restplot = $curplot
  alterparam acref=0
  alterparam accm=1
  reset
  ac dec 40 0.01 1meg
  let amplifier = v(xota.cmfb)/v(xota.cm2)
  let loop = -amplifier*{$restplot}.rest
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
* stage currents at the last point, from the devices that meet each stage's nets
* setcs keeps the path's case, which ngspice lowers on every other line
setcs stage_script = '$ROOT/benches/stages.py'
listing e > listing.txt
foreach group first_p first_m gain output bias
  set devices = ( `python3 $stage_script listing.txt $group` )
  let total = 0
  foreach device $devices
    let total = total + abs(@{$device}[id])
  end
  let stage_{$group}_na = total*1e9
  print stage_{$group}_na
end

.endc

.end
