Oscillation with the sampling switch open
=========================================

With 20 pF on the output every bench passed. Behind a clocked kit switch, with only
0.5 pF of wiring while the switch is open, the output oscillated by 230 mV near
40 kHz, and a second unity crossing of the open-loop gain had -80 degrees of margin.
The damping of the output pole pair falls with the load, and at light load it turns
negative.

Fix: kit poly resistors in series with C1 and C2. A fixed resistor cannot follow gm2
over the corners: 3.2 Mohm settled at tt but oscillated at ff_hot, where gm2 is about
four times larger, and 1.4 Mohm (about 1/gm2 at tt) holds the ripple under 100 uV at
all three corners. The ``sampling`` bench keeps the case as a row.

The figures are from the schematic, in the ``sampling`` bench at tt and ff_hot.
