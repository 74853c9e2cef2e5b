Hold switch leakage pulled cm2 at ff_hot
========================================

The ``cm2`` hold's PMOS, W = 1 um and L = 0.35 um, leaked 0.32 nA at ff_hot with its
gate at vdd. The pseudoresistors carried that current from o2 with a 50 mV drop, so
``cm2`` read 180.6 mV against an o2 common mode of 231 mV, and the common-mode loop
settled o2 far above ``vref``. The buffer missed by 2.3 mV at vdd/2.

Fix: every PMOS hold and clamp in the power-down block is W = 0.42 um, L = 1 um. At
the same point ``cm2`` reads 188.7 mV against 186.7 mV, and the buffer tracks within
0.1 mV.

The figures are from the schematic at ff_hot, in an operating point at the
``function`` bench's mid level, under a behavioural stand-in for the regulated bias
generator.
