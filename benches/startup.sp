* cenra start-up: vdd ramps from 0 in 100 us with pd held low and in at vdd/2

.include ../spice/cenra_buffer.spice

.param vdd=0.3 iref=10n

vdd vdd 0 pwl(0 0 100u {vdd})
vpd pd 0 0

* reference sink, a kit nmos mirror fed from a bench supply that ramps with vdd
vaux aux 0 pwl(0 0 100u {vdd})
iref_in aux nref pwl(0 0 100u {iref})
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* electrode at vdd/2 through 100 kohm
vsrc src 0 pwl(0 0 100u {vdd/2})
rsrc src in 100k

xbuf vdd 0 in out pd iref cenra_buffer
cload out 0 20p

.control
tran 2u 5.1m 0 10u
meas tran out_end find v(out) at=5.1m
meas tran src_end find v(src) at=5.1m
meas tran iref_pin find v(iref) at=5.1m
meas tran vbg_end find v(xbuf.vbg) at=5.1m
let track_error_uv = 1e6*abs(out_end - src_end)
let iref_pin_mv = 1e3*iref_pin
let vbg_mv = 1e3*vbg_end
print track_error_uv iref_pin_mv vbg_mv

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
