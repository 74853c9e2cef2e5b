* cenra wake-up from the power-down steady state: the transient starts from the operating
* point with pd high, where a power-down long enough for every parked node to settle
* leaves the macro, and pd is released at 0.2 ms

.include ../spice/cenra_buffer.spice

.param vdd=0.3 iref=10n level=0.5

vdd vdd 0 {vdd}

* dc values give the released circuit's own operating point, the values at time zero the
* power-down one; pd is driven through 10 kohm with a 1 us edge
vpd pd_src 0 dc 0 pwl(0 {vdd} 0.2m {vdd} 0.201m 0)
rpd pd_src pd 10k

* reference sink of the operating conditions, a kit nmos mirror whose input current is off
* while pd is high, fed from a bench supply, with 2 pF on the pin
vaux aux 0 {vdd}
iref_in aux nref dc {iref} pwl(0 0 0.2m 0 0.201m {iref})
xsinkd nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinko iref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
cpin iref 0 2p

* electrode through 100 kohm
vsrc src 0 {level*vdd}
rsrc src in 100k

xbuf vdd 0 in out pd iref cenra_buffer
cload out 0 20p

.control
op
let out_op = v(out)
print out_op
tran 2u 6.2m 0 5u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(out) v(xbuf.xota.cmfb) v(xbuf.vbg) v(xbuf.vbb)
.endc

.end
