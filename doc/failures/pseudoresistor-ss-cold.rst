NMOS pseudoresistors opened at ss_cold
======================================

With only the NMOS pseudoresistors, gated at vdd, the path from o2 to ``cm2`` was
open at ss_cold, where their gate drive is about 0.13 V on a slow, cold device. The
hold switch's leakage then set ``cm2`` near ``vref`` while o2 sat at the rail, the
common-mode loop lost its sense, and the buffer missed by 11 mV at vdd/2 and 51 mV
at 5vdd/6.

Fix: a PMOS beside each NMOS, gated by ``vbg`` with its well on ``cm2``. ``vbg`` is
near vss at ss_cold, where this device conducts, and near vdd at ff_hot, where the
NMOS takes over. At ss_cold ``cm2`` now follows the o2 common mode within 4 mV at
every level.

The figures are from the schematic at ss_cold, in operating points at the
``function`` bench's three levels, under a behavioural stand-in for the regulated
bias generator.
