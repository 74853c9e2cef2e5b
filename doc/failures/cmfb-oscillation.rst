First-stage common-mode loop oscillated
=======================================

With a high-gain error amplifier driving the input NMOS gates directly, the buffer
relaxed in a 1.6 kHz common-mode oscillation after release. Broken at ``cm2``, the
loop had 48 dB of gain and three low poles: the pseudoresistor midpoint (1 Gohm
against about 0.4 pF), the o1 common mode and the high-impedance ``cmfb`` node. The
phase crossed -180 degrees with 12 dB of gain left.

Fix: capacitors beside the pseudoresistors make ``cm2`` follow the o2 common mode
above the pseudoresistor corner, and ``cmfb`` became a mirror gate, a diode at the
input NMOS density fed with 5 nA that takes the error current, so the loop has about
36 dB of gain with o1 dominant. The error amplifier branches carry 10 nA, twice the
plan's 5 nA, to keep the loop's crossing near 3 kHz with 55 to 65 degrees of margin
at tt.

The figures are from the schematic at tt, in a transient with the ``function`` bench's release and in the loop broken at ``cm2`` as the ``cmfb`` bench breaks it.
