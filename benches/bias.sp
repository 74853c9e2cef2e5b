* cenra bias generator: operating point, regulation loop gains, power-down current and ready

.include ../spice/cenra_buffer.spice

.param vdd=0.3 iref=10n

* the bias has its own supply source, so that its current is read alone
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
vpd pd 0 dc 0 pwl(0 0 0.5m 0 0.501m {vdd} 3m {vdd} 3.001m 0)

* reference sink, a kit nmos mirror gated with pd, 2 pF on the pin
vaux aux 0 {vdd}
iref_in aux nref dc {iref} pwl(0 {iref} 0.5m {iref} 0.501m 0 3m 0 3.001m {iref})
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
cpin iref 0 2p

* the core closed at unity gain, in at vdd/2, as the gate and well loads
vsrc src 0 {vdd/2}
rsrc src in 100k
xbias vdd_bias 0 iref pd out vbi vbg vbb vref ready cenra_bias
xota vdd 0 in out out pd ready vbi vbg vbb vref cenra_ota
cload out 0 20p

* one unit at mid-supply drain, the figure the bias window is stated for
vprobe probe 0 {vdd/2}
xprobe probe vbg vdd vbb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop injection at the metal strap between each second stage and its output net: a
* current across the strap is a voltage in series with it, a current into the stage side
* is the shunt injection, and the two runs give the loop gain exactly (double injection)
iv_vbg vbg xbias.vbg_drive dc 0 ac 0
ii_vbg 0 xbias.vbg_drive dc 0 ac 0
iv_vbi vbi xbias.vbi_drive dc 0 ac 0
ii_vbi 0 xbias.vbi_drive dc 0 ac 0

.control
op
let iref_pin_mv = 1e3*v(iref)
let vbg_mv = 1e3*v(vbg)
let vbb_mv = 1e3*v(vbb)
let vbi_mv = 1e3*v(vbi)
let vref_mv = 1e3*v(vref)
let level_mv = 1e3*v(xbias.level)
let vcm_mv = 1e3*v(out)
let ready_mv = 1e3*v(ready)
let replica_drain_mv = 1e3*v(xbias.rep_drain)
let ref_first_mv = 1e3*v(xbias.ref_first)
let input_first_mv = 1e3*v(xbias.input_first)
print iref_pin_mv vbg_mv vbb_mv vbi_mv vref_mv level_mv vcm_mv ready_mv replica_drain_mv
print ref_first_mv input_first_mv

let unit_na = 1e9*i(vprobe)
* the replica copy is 4.25 um wide and its drain sits on the replica diode
let copy_na = 1e9*abs(@m.xbias.xrep_copy.msky130_fd_pr__pfet_01v8_lvt[id])*4/4.25
let reference_na = 1e9*abs(@m.xbias.xref.msky130_fd_pr__pfet_01v8_lvt[id])
let replica_na = 1e9*abs(@m.xbias.xrep.msky130_fd_pr__pfet_01v8_lvt[id])
let bias_na = 1e9*i(vbias)
print unit_na copy_na reference_na replica_na bias_na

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

set wr_singlescale
set wr_vecnames
foreach loop vbg vbi
  let strap = @r.xbias.rstrap_{$loop}[resistance]
  set strap = "$&strap"
  alter @iv_{$loop}[acmag] = 1
  ac dec 20 0.01 1meg
  let tv = -v(xbias.{$loop}_drive)/(v(xbias.{$loop}_drive) - $strap)
  set vplot = $curplot
  alter @iv_{$loop}[acmag] = 0
  alter @ii_{$loop}[acmag] = 1
  ac dec 20 0.01 1meg
  let forward = (v(xbias.{$loop}_drive) - v({$loop}))/$strap
  let ti = (1 - forward)/forward
  let tvv = {$vplot}.tv
  let gain = (tvv*ti - 1)/(tvv + ti + 2)
  let gain_re = real(gain)
  let gain_im = imag(gain)
  wrdata loop_{$loop}.dat gain_re gain_im
  alter @ii_{$loop}[acmag] = 0
end

* power-down from 0.5 ms, release at 3 ms
tran 2u 5m 0 10u
meas tran pd_current avg i(vbias) from=2.5m to=3m
let ready_level = 0.9*v(vdd)[0]
set ready_level = "$&ready_level"
meas tran ready_rise when v(ready)=$ready_level rise=1 from=3.001m
let pd_pa = 1e12*pd_current
let ready_us = 1e6*(ready_rise - 3.001m)
print pd_pa ready_us
.endc

.end
