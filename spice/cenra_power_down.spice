* cenra power-down: inverter, o1 clamps, holds, output park

.subckt cenra_power_down vdd vss pd ready o1p o1m o2p o2m cm2 out vref

* inverters, small and long against leakage
xmip pdb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmin pdb pd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the holds follow ready, which the bias keeps low through power-down, so the
* stages start only once their bias current is back
xmrp hold ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrn hold ready vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* o1 clamps to vref, near the operating level of one gain-stage vgs: the stages sit
* behind the cut-off, so the gain stage cannot turn on, and o1 does not have to
* slew up through the miller capacitors at release
xmc1pp o1p ready vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc1pn o1p hold vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc1mp o1m ready vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmc1mn o1m hold vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* holds to vref, transmission gates; cmfb is left free so that its own
* capacitance keeps the level it ran at
* the pmos carries the hold, since its vsg is the larger at mid-rail
xmh2pp o2p ready vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh2pn o2p hold vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh2mp o2m ready vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh2mn o2m hold vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhcp cm2 ready vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhcn cm2 hold vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output park: a symmetric pair of diode-connected pmos across the supply,
* switched in only in power-down, each in its own n-well on its source
xmkt park_top pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmku park park park_top park_top sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkl park_bot vss park park sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkb park_bot pd vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmkop out pdb park vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkon out pd park vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cenra_power_down
