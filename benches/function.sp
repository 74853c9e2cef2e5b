* cenra function: supply ramp in power-down, release, three held input levels

.include ../spice/cenra_buffer.spice

.param vdd=0.3 iref=10n

* supply and power-down: pd follows vdd up, release at 3 ms
vdd vdd 0 pwl(0 0 100u {vdd})
vpd pd 0 pwl(0 0 100u {vdd} 3m {vdd} 3.001m 0)

* reference sink, a kit nmos mirror gated with pd
vaux aux 0 {vdd}
iref_in aux nref pwl(0 0 3m 0 3.001m {iref})
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* electrode: vdd/2, then 5vdd/6, then vdd/6, through 100 kohm
vsrc src 0 pwl(0 0 100u {vdd/2} 5m {vdd/2} 5.02m {5*vdd/6} 7m {5*vdd/6} 7.02m {vdd/6})
rsrc src in 100k

xbuf vdd 0 in out pd iref cenra_buffer
cload out 0 20p

.control
tran 2u 9m 0 10u
let err = v(out) - v(src)
meas tran err_mid find err at=4.9m
meas tran err_high find err at=6.9m
meas tran err_low find err at=8.9m
meas tran iref_pin find v(iref) at=4.9m
let iref_pin_mv = iref_pin*1e3
print iref_pin_mv

* the reference amplifier drives vbg, and vbb follows it
meas tran vbg_level find v(xbuf.vbg) at=4.9m
meas tran vbb_level find v(xbuf.vbb) at=4.9m
meas tran vbi_level find v(xbuf.vbi) at=4.9m
let vbg_mv = vbg_level*1e3
let vbb_mv = vbb_level*1e3
let vbi_mv = vbi_level*1e3
print vbg_mv vbb_mv vbi_mv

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
