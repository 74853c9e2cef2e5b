* cenra unity-gain buffer macro

.include cenra_ota.spice
.include cenra_bias.spice

.subckt cenra_buffer vdd vss in out pd iref

* the input reference follows the output, which is the input common mode
xbias vdd vss iref pd out vbi vbg vbb vref ready cenra_bias
xota vdd vss in out out pd ready vbi vbg vbb vref cenra_ota

.ends cenra_buffer
