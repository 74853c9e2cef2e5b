Output leakage moved the park level
===================================

With the output stage behind the core's NMOS footer, the parked output sat 39.9 mV
above vdd/2 at tt and 64.9 mV above it at ff_hot. In power-down the lvt output PMOS
still conduct from the shared current cap into ``out``, and the footer let ``vssc``
rise to 0.24 V at ff_hot, so the output NMOS no longer sank that current. The park
driver's diode pair, at a few nanoamps and about 7 Mohm at tt, carried it alone.

Fix: the output stage sits on vss. Its NMOS mirror stays live in power-down, the
``dio`` side carries the leakage of its own PMOS, and ``out`` receives the
difference of the two sides. The park error became -11.9 mV at tt and -5.2 mV at
ff_hot. At ss_cold it went from -29.8 mV to -42.9 mV, where every current in
power-down is a few tens of picoamps and the mirror's diode side runs at 15 mV. The
power-down current at ff_hot rose from 210 to 349 nA (150 to 237 nA under the
regulated bias), mostly the output stage's leakage. A park pair at twice the width
gave -7.0, -40.6 and -3.0 mV at tt, ss_cold and ff_hot, and was not kept.

The figures are from the schematic, in the ``power`` bench at tt, ss_cold and
ff_hot, under a behavioural stand-in for the regulated bias generator unless said
otherwise.
