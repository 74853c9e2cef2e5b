* cenra wake-up: supply ramp in power-down, release with in at 5vdd/6; supply off
* and a second ramp in power-down, release with in at vdd/6

.include ../spice/cenra_buffer.spice

.param vdd=0.3 iref=10n level=0.8333333

* dc values give the released circuit's own operating point
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd} 6.1m {vdd} 6.2m 0 7m 0 7.1m {vdd})
vpd pd 0 dc 0 pwl(0 0 100u {vdd} 3m {vdd} 3.001m 0 6m 0 6.001m {vdd} 6.1m {vdd} 6.2m 0 7m 0 7.1m {vdd} 10m {vdd} 10.001m 0)

* reference sink, a kit nmos mirror gated with pd, fed from a bench supply
vaux aux 0 {vdd}
iref_in aux nref dc {iref} pwl(0 0 3m 0 3.001m {iref} 6m {iref} 6.001m 0 10m 0 10.001m {iref})
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* electrode through 100 kohm, off with the supply, then at vdd/6
vsrc src 0 dc {level*vdd} pwl(0 0 100u {5*vdd/6} 6.1m {5*vdd/6} 6.2m 0 7m 0 7.1m {vdd/6})
rsrc src in 100k

xbuf vdd 0 in out pd iref cenra_buffer
cload out 0 20p

.control
op
let out_op_high = v(out)
print out_op_high
alterparam level=0.1666667
reset
op
let out_op_low = v(out)
print out_op_low
tran 2u 13.2m 0 5u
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
wrdata wake.dat v(out) v(xbuf.xota.cmfb) v(xbuf.vbg) v(xbuf.vbb)
.endc

.end
