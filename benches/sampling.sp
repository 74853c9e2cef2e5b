* cenra sampling: the 20 pF sampling capacitor behind a clocked kit switch, so
* that the buffer sees only its wiring while the switch is open, kicked by an input step

.include ../spice/cenra_buffer.spice

.param vdd=0.3 iref=10n

vdd vdd 0 {vdd}
vpd pd 0 0

* reference sink, a kit nmos mirror
vaux aux 0 {vdd}
iref_in aux nref {iref}
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 10 mV step with a 1 us edge, 0.1 ms after the switch has opened for good
vsrc src 0 pwl(0 {vdd/2} 1.6m {vdd/2} 1.601m {vdd/2+0.01})
rsrc src in 100k

xbuf vdd 0 in out pd iref cenra_buffer
cwire out 0 0.5p

* two samples at 1 kHz, closed for the first half of each period, 1 us edges; the
* switch stays open from 1.5 ms
vclk clk 0 pulse(0 {vdd} 0 1u 1u 498u 1m 2)
vclkb clkb 0 pulse({vdd} 0 0 1u 1u 498u 1m 2)
xswn out clk held 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp out clkb held vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
csample held 0 20p

.control
* a coarser step damps a growing oscillation and hides it
tran 0.5u 4m 0 0.5u
meas tran ripple pp v(out) from=3.7m to=4m
let sample_ripple_uv = 1e6*ripple
print sample_ripple_uv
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
