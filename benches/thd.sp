* cenra thd: the closed buffer, 100 Hz sine of vdd/3 amplitude at vdd/2

.include ../spice/cenra_buffer.spice

.param vdd=0.3 iref=10n ampl={vdd/3}

vdd vdd 0 {vdd}
vpd pd 0 0

* reference sink, a kit nmos mirror
vaux aux 0 {vdd}
iref_in aux nref {iref}
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* electrode through 100 kohm, two-thirds of the supply peak to peak unless ampl is set
vsrc src 0 dc {vdd/2} sin({vdd/2} {ampl} 100)
rsrc src in 100k

xbuf vdd 0 in out pd iref cenra_buffer
cload out 0 20p

.control
* 20 ms of settling, then four whole periods; 10 us steps keep the
* interpolation error far below the harmonics
tran 10u 60m 0 10u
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
wrdata thd.dat v(out)
.endc

.end
