* cenra sampling: the 20 pF sampling capacitor behind a clocked kit switch, so
* that the buffer sees only its wiring while the switch is open

.include ../spice/cenra_buffer.spice

.param vdd=0.3 iref=10n

vdd vdd 0 {vdd}
vpd pd 0 0

* reference sink, a kit nmos mirror
vaux aux 0 {vdd}
iref_in aux nref {iref}
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

vsrc src 0 {vdd/2}
rsrc src in 100k

xbuf vdd 0 in out pd iref cenra_buffer
cwire out 0 0.5p

* 1 kHz sampling, closed for the first half of each period, 1 us edges
vclk clk 0 pulse(0 {vdd} 0 1u 1u 498u 1m)
vclkb clkb 0 pulse({vdd} 0 0 1u 1u 498u 1m)
xswn out clk held 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp out clkb held vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
csample held 0 20p

.control
tran 1u 6m 0 2u
* the last open phase, after the opening kick has settled
meas tran ripple pp v(out) from=5.7m to=6m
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
