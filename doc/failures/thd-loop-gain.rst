Distortion at tt and ss_cold
============================

With the pair at its first share (the ``vbi`` replica sunk by a quarter of the
reference), THD was 1.04 % at tt, 1.52 % at ss_cold and 2.74 % at ff_hot, against
the 1 % limit. At 100 Hz the loop gain is the unity-gain frequency over 100 Hz, and
that frequency falls by a third between ``in`` at vdd/6 and at 5vdd/6: near vdd the
output PMOS is in triode, the third stage gives about -2 dB, and C1 and C2 load o1
through the gain stage more than C3 does. The tracking error, mostly in quadrature
with the signal, is then larger at the top of the swing than at the bottom, and its
difference is the second harmonic. At ss_cold the residual after the fundamental is
largest just after the top peak (1.7 mV at 45 mV from vdd, run 1 below), and the third
harmonic is as large as the second.

Three tries, each on the pair's current or its cap, the only lever on the loop gain at
100 Hz that does not move a pole pair (the tries on C1, C2 and C3 are in the failure
note on the ss_cold unity-gain frequency):

.. list-table:: THD in %, with the phase margins each try moved
   :header-rows: 1

   * - Change
     - tt
     - ss_cold
     - ff_hot
     - What else moved
   * - None (the pair's first share)
     - 1.04
     - 1.52
     - 2.74
     -
   * - 1. Replica sink at 1.5 times (a copy of 0.375 of the reference), taken
     - 0.88
     - 1.24
     - 2.74
     - UGF at ss_cold, 5vdd/6, 1650 to 1817 Hz; no margin below its limit
   * - 2. Replica sink at 2 times
     - 0.57
     - 3.40
     - 2.74
     - at ss_cold the 12-unit current cap goes into triode with ``in`` high, the
       fundamental drops to 86 mV; main loop margin at ss_cold 52 deg
   * - 3. Try 1 with the current cap at 16 units (replica cap at 4)
     - 0.88
     - 1.38
     - 2.69
     - ``cmfb`` margin 36.2 deg at ff_hot and 44.3 deg at tt, both below 45

At ff_hot the pair runs on its current cap, so none of the tries moves it. There the
figure is set by the input p-well's junction current through the 100 kOhm electrode:
0.55 % with each device at its own junction areas, 2.74 % with the whole ``vssc``
and tail diffusion that the extraction gives to one dummy (the row on extracted
junction areas in ``signoff/pending``).

What limits the figure at ss_cold is the headroom of the output stage near vdd at
0.27 V, as for the gain row: within 45 mV of the rail the output PMOS leaves
saturation at any length, and the loop gain at 100 Hz cannot be raised there without
a wider bandwidth, which the ``cmfb`` loop at ff_hot does not allow. The row stays in
``signoff/pending`` with its best figures, those of try 1.

Figures are from ``signoff sim signoff/cenra.toml thd --corner CORNER --samples 0``
(with ``openloop`` and ``cmfb`` beside it) on the extracted core and the bias
schematic, on 2026-12-24; the residual was read from the ``thd`` bench's ``thd.dat``
of try 1 at ss_cold.
