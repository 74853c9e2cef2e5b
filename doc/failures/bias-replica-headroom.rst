Replica copy out of saturation at ss_cold
=========================================

The quarter-reference copy sets the replica sink, and through the replica the first-stage
current. Its drain sits on the replica diode, which sat on a footer. At ss_cold the diode
was at 192.9 mV with 18.5 mV across the footer, which left the copy 77 mV of drain voltage
against the reference's 122 mV. The copy carried 2.03 nA where a quarter of the reference's
9.61 nA is 2.40 nA, the replica 2.00 nA, and the core's first stage 3.80 nA a side.

Fix: the replica diode and the replica sink are W = 256 um each (was 64 um), and the
footer is W = 80 um (was 40 um). At ss_cold the diode is then at 152.7 mV with 9.0 mV
across the footer, the copy carries 2.30 nA, the replica 2.32 nA and the first stage
4.40 nA a side. The open-loop unity-gain frequency at ss_cold rises from 1617 Hz to
1804 Hz at the worst level and the distortion falls from 1.59 % to 1.16 %, both still
short of their limits.

Note that the copy's drain voltage now exceeds the reference's at tt (206 mV against
140 mV), so the first stage runs 5.46 nA a side at tt where it ran 5.11 nA. The footer
leaks more in power-down at ff_hot (3.82 nA for the whole bias, 3.46 nA before).

The figures are from the schematic: the operating points from a copy of the ``bias``
bench at each corner that prints the replica nodes (runs ``bop2`` before, ``fin_op``
after), the unity-gain frequency, distortion and power-down current from the ``openloop``,
``thd`` and ``bias`` benches (runs ``orig`` and ``final``).
