* cenra unity-gain buffer macro

.include cenra_ota.spice
.include cenra_bias.spice

.subckt cenra_buffer vdd vss in out pd iref

* the input reference follows the output, which is the input common mode
xbias vdd vss iref pd out vbi vbg vbb vref ready cenra_bias
xota vdd vss in out out pd ready vbi vbg vbb vref cenra_ota

* p-well to deep n-well junctions of the core, as zero-bias capacitance (0.58 fF/um2,
* 0.037 fF/um): the kit's pw2dn diode stops every transient in ngspice, and the drawn
* core has no room for ideal parts
cdw_inp in vdd 1.04e-13
cdw_inm out vdd 7.5e-14
cdw_cmb xota.cmb vdd 3.11e-12
cdw_fb xota.fb vdd 7.3e-13

.ends cenra_buffer
