* cenra power: the running buffer at mid-rail, then 10 ms of power-down

.include ../spice/cenra_buffer.spice

.param vdd=0.3 iref=10n

vdd vdd 0 {vdd}
vpd pd 0 pwl(0 0 2m 0 2.001m {vdd})

* reference sink, a kit nmos mirror gated with pd, fed from a bench supply so
* that only the macro's current is drawn from vdd
vaux aux 0 {vdd}
iref_in aux nref pwl(0 {iref} 2m {iref} 2.001m 0)
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

vsrc src 0 {vdd/2}
rsrc src in 100k

xbuf vdd 0 in out pd iref cenra_buffer
cload out 0 20p

.control

* running operating point
op
* stage currents while running, from the devices that meet each stage's nets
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

tran 2u 12m 0 20u
meas tran idd_run avg i(vdd) from=1m to=2m
meas tran idd_down avg i(vdd) from=11.5m to=12m
meas tran out_park find v(out) at=12m
meas tran supply find v(vdd) at=1m
let power_nw = -1e9*idd_run*supply
let pd_na = -1e9*idd_down
let park_error_mv = 1e3*(out_park - supply/2)
print power_nw pd_na park_error_mv
.endc

.end
