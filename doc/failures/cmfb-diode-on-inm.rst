cmfb mirror diode on the inverting input
========================================

The ``cmfb`` diode first sat in two half-size p-wells, one on each input, so that the
mirror would follow the input level. The half on ``inm`` fed the output back into
``cmfb``, which reaches o1m without passing through the outer Miller capacitor. The
open-loop gain then flattened near 10 dB between 2 and 10 kHz and the loop crossed
unity at 18 kHz with no margin.

Fix: the whole diode sits in the ``inp`` p-well. In the buffer ``inp`` is the
electrode side, outside the loop, and still at the common-mode level.

The figures are from the schematic at tt, in the loop of the ``openloop`` bench.
