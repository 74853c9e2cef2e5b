Kit well diode stops the transients
===================================

With ``sky130_fd_pr__model__parasitic__diode_pw2dn`` on each driven p-well, every
transient of the core stopped within the supply ramp with "timestep too small", at a
node that changed from run to run. A DC sweep of the diode alone reads exactly zero
current in both directions up to 0.5 V, then a negative current at 0.6 V, and its
series resistance scales to about 1e-11 ohm. Replacing the diodes with plain
capacitors of the same value let the same deck run to the end, so the model was the
cause.

Fix: each driven p-well carries its junction as the zero-bias capacitance read from
that model (0.58 fF/um2 and 0.037 fF/um at tt), and the deviation is listed in
``signoff/pending``.

The figures are from the schematic, in a transient of the core at tt with the supply ramp of the ``function`` bench.
