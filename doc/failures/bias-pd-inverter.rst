Power-down inverter too weak at ss_cold
=======================================

The bias's power-down inverter had a W = 0.42 um, L = 1 um pull-up with its well on vdd and
a 0.5 pF capacitor from vdd to ``pdb``. Its load is the footer gates, the replica footer
alone being 40 um wide. At ss_cold the pull-up carries picoamperes, and ``pdb`` had risen
to only 97 mV 2.9 ms after release. The replica sink stayed cut, the replica drain rose,
and the input-pair loop drove ``vbi`` to the rail for the whole wake-up.

Fix: the pull-up's n-well is on ``pd``. While running, its source junction is
forward-biased and the device is several times stronger, and in power-down the well is at
vdd as before, so the ff_hot leakage is unchanged (0.68 nA). The capacitor is removed,
since the pull-up now follows a supply ramp with ``pd`` low. With the first cut's
footers as load, ``pdb`` reaches 0.2 V in 93 us at ss_cold, where the first cut's inverter
had not reached it after 1 ms.

The figures are from the schematic: the release is from the ``wake`` bench at ss_cold with
``pdb`` saved, the rise times from a deck of the inverter driving the footers alone.
