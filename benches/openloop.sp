* cenra open loop: bias and core, the loop closed for dc only

.include ../spice/cenra_buffer.spice

.param vdd=0.3 iref=10n level=0.5 acp=0 acm=1

vdd vdd 0 {vdd}
vpd pd 0 0

* reference sink, a kit nmos mirror
vaux aux 0 {vdd}
iref_in aux nref {iref}
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* electrode on inp; inm closed to out through a dc-only path
vsrc src 0 dc {level*vdd} ac {acp}
rsrc src inp 100k
lfb out inm 1e12
cfb inm acin 1
vacin acin 0 dc 0 ac {acm}

* the input reference follows the output, as in the buffer
xbias vdd 0 iref pd out vbi vbg vbb vref ready cenra_bias
xota vdd 0 inp inm out pd ready vbi vbg vbb vref cenra_ota
cload out 0 20p

* p-well to deep n-well junctions of the core, as zero-bias capacitance: the kit's
* pw2dn diode stops every transient in ngspice, and the drawn core holds no ideal parts
cdw_inp inp vdd 1.04e-13
cdw_inm inm vdd 7.5e-14
cdw_cmb xota.cmb vdd 3.11e-12
cdw_fb xota.fb vdd 7.3e-13

.control

* mid-rail: offset, differential and common-mode gain at 10 mHz
alterparam level=0.5
reset
op
let offset_uv = 1e6*(v(inm) - v(inp))
print offset_uv
ac dec 5 0.01 0.1
let dm = -v(out)/v(acin)
let dm_db = db(dm[0])
alterparam acp=1
reset
ac dec 5 0.01 0.1
let cm_db = db(v(out)[0])
let cmrr_db = ac1.dm_db - cm_db
print cmrr_db
alterparam acp=0

* loop gain at each input level
foreach level 0.1666667 0.5 0.8333333
  alterparam level=$level
  reset
  op
  let o1_cm_mv = 500*(v(xota.o1p) + v(xota.o1m))
  let cm2_offset_mv = 1000*(v(xota.cm2) - 0.5*(v(xota.o2p) + v(xota.o2m)))
  let in_mv = 1000*v(inp)
  print in_mv o1_cm_mv cm2_offset_mv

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
  print pm_first pm_last pm_deg

  * the loop response for the datasheet's plot
  set wr_singlescale
  set wr_vecnames
  wrdata loop_$level loop_db loop_deg
end
.endc

.end
