Unity-gain frequency at ss_cold near vdd
========================================

At ss_cold with ``in`` at 5vdd/6 the loop crosses unity at 1.84 kHz, short of the
2 kHz limit, while it crosses at 2.5 kHz at vdd/6 and vdd/2. The output PMOS is in
triode within 45 mV of vdd, so the third stage gives about -2 dB at DC and -7 dB at
2 kHz. C3 then does little, and the load on o1 is mostly the Miller capacitance of
C1 and C2 across the gain stage. This miss is not fixed. Every change that raised
the crossing took a margin elsewhere below its limit or to within a few percent of it.

.. list-table:: Crossing at ss_cold, 5vdd/6, against the margins it traded
   :header-rows: 1

   * - Change from the present design
     - Crossing
     - What it cost
   * - C3 at 2.6 pF
     - 1.94 kHz
     - main loop margin at ff_hot, vdd/2, 42.2 degrees
   * - C1 and C2 at 0.8 pF
     - 2.10 kHz
     - oscillation with only the wiring on ``out``, 166 mV at tt in ``sampling``
   * - C1 and C2 at 0.8 pF, 3.8 pF of MIM from ``out`` to vss
     - 2.06 kHz
     - ``cmfb`` margin at ff_hot 25 degrees
   * - As above with the nulling resistors at l = 2000 um
     - 2.03 kHz
     - ``cmfb`` margin at ff_hot 43.3 degrees, oscillation at tt in ``sampling``
   * - Input pair at 80 units a side, one fifth of it in the ``vbi`` replica
     - 2.01 kHz
     - gain at ss_cold, vdd/6, down to 28.6 dB as ``cmfb`` reaches its ceiling
   * - Gain-stage NMOS at twice the width
     - 1.91 kHz
     - main loop margin at ff_hot, vdd/2, 46.2 degrees

C1 and C2 set the first-stage common-mode loop as well as the differential one, which
is why the smaller pair costs the ``cmfb`` margin at ff_hot.

The figures are from the schematic, in the ``openloop``, ``cmfb`` and ``sampling``
benches, under a behavioural stand-in for the regulated bias generator. The stage
gains are from an ac analysis of the ``openloop`` circuit at 10 mHz and 2 kHz.
