Output leakage moved the park level
===================================

With the output stage behind the core's NMOS footer, the parked output sat 39.9 mV
above vdd/2 at tt and 64.9 mV above it at ff_hot. In power-down the lvt output PMOS
still conduct from the shared current cap into ``out``, and the footer let ``vssc``
rise to 0.24 V at ff_hot, so the output NMOS no longer sank that current. The park
driver's diode pair, at a few nanoamps and about 7 Mohm at tt, carried it alone.

Fix, in two steps. The output stage sits on vss, so its NMOS mirror stays live in
power-down, the ``dio`` side carries the leakage of its own PMOS, and ``out``
receives only the difference of the two sides. The gain-stage well ``cmb``, which
carries that mirror, is pulled to vss while ``pd`` is high. Floating, it sat at 0.3 V
at ff_hot and 76 mV at ss_cold, and the mirror then sank more from ``out`` than the
PMOS leaked into it.

.. list-table:: Park error in mV and power-down current at ff_hot
   :header-rows: 1

   * - Design
     - tt
     - ss_cold
     - ff_hot
     - Current at ff_hot
   * - Output stage behind the footer
     - +39.9
     - -29.8
     - +64.9
     - 210 nA
   * - Output stage on vss
     - -11.9
     - -42.9
     - -5.2
     - 349 nA
   * - Output stage on vss, ``cmb`` to vss in power-down
     - -6.4
     - -38.5
     - -3.4
     - 380 nA

At ss_cold every current in power-down is a few tens of picoamps. The mirror's diode
side settles near 20 mV, where it carries about 60 % of what the saturated output
side sinks, and the park pair (about 14 pA) cannot make up the difference. The output
still drifts at 12 ms, and an operating point in power-down puts it 38 mV below
vdd/2. With the output stage on vss alone, a park pair at four times the width gave
-4.3, -37.7 and -1.2 mV and 481 nA, and was not kept.

Of the 380 nA at ff_hot, the output stage's shared cap (320 units at VSG = 0) leaks
261 nA, the park pair carries 50 nA, the ``cmb`` pull-down 15 nA and the footer 5 nA.

The figures are from the schematic, in the ``power`` bench, under a behavioural
stand-in for the regulated bias generator. The ss_cold operating point and the
breakdown at ff_hot are from operating points of the buffer with ``pd`` high. Under
the regulated bias's first cut the present design gives -6.5 mV and 6.0 nA at tt
and -4.5 mV and 281 nA at ff_hot.
