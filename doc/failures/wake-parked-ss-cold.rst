Slow wake-up from a long power-down at ss_cold
==============================================

This failure is open. The ``wake_parked`` bench starts from the operating point with
``pd`` high, which is where a power-down long enough for every parked node to settle
leaves the macro, and releases ``pd`` at 0.2 ms with the reference sink of the
operating conditions. At ss_cold with ``in`` at vdd/2 the output settles to 1 mV in
1060 us, against a limit of 1000 us. It settles in 493 us at tt and 88 us at ff_hot.
With ``in`` at vdd/6 it takes 4234 us at ss_cold.

The output's damping branch made a met case into a miss. With its resistor taken off
its capacitors the same release settles in 900 us.

Where the time goes
-------------------

These levels are from a copy of the bench's run folder at ss_cold, ``in`` at vdd/2,
that saves the core's nodes.

In power-down the output is parked at 78 mV, 57 mV below its running level, and
``vref`` sits at 88 mV. ``vbo``, the output pair's gate, has leaked up to 206 mV
(9 mV running), and ``cmb`` is held at 14 mV (259 mV running).

After release ``vbg`` is within 5 mV of its level in 357 us. The holds open and
``o2p`` and ``o2m`` rise to 270 mV, because the gain stage's NMOS, with ``cmb`` near
vss, cannot sink what its PMOS loads carry. Through the output pair's gate-to-well
capacitance the o2 wells lift ``vbo`` to 350 mV. The four units of pull-down bring
``vbo`` down to its level by 0.8 ms, and ``cmb`` reaches 220 mV at 0.82 ms. Until then
the output stage carries almost nothing and the output stays at its park level.

Meanwhile the input pair sees the 57 mV between ``in`` and ``out`` and drives o1m up.
When the output stage comes on, ``out`` overshoots to 72 mV above its final level and
rings at about 2 kHz. The branch adds its 7.5 pF to the 20 pF load in that band. With
the branch the ring's second peak is 1.8 mV, outside the band, and the output enters
the band for good 1060 us after release. Without it the second peak is 0.4 mV.

.. list-table:: Wake-up at ss_cold, ``in`` at vdd/2, with one part of the release ideal
   :header-rows: 1

   * - Change
     - Wake-up
   * - None
     - 1060 us
   * - Branch resistor off its capacitors
     - 900 us
   * - ``out`` held at vdd/2 in power-down by an ideal switch
     - 898 us
   * - ``vbo`` held at its running level in power-down by an ideal switch
     - 847 us

With ``in`` at vdd/6 the loop does not regulate until ``vbi`` recovers. ``o2p`` sits at
12 mV and the output stays about 25 mV from its final level for 3 ms, while the
``iref`` pin recharges on the reference's surplus over the sink. That is the mechanism
of the slow wake at ss_cold, in its own failure note.

Attempts
--------

Each attempt was a patched copy of the extracted netlist in a copy of the bench's run
folder, run with the same corner header.

.. list-table::
   :header-rows: 1

   * - Change
     - Wake-up at ss_cold, vdd/2
     - What else it did
   * - The branch at 5.6 pF (three MIM) or 3.75 pF (two) through 1.4 Mohm
     - 1039 us, 1007 us
     - the light-load damping falls with the capacitance, so it was not run further
   * - ``vbo`` pulled to vss in power-down by an NMOS on ``pd``, W/L 0.42/1, 0.42/4
       or 0.42/8 um
     - 847 us at each length
     - park error at tt -43, -38 and -34 mV (-7.6 mV as built), power-down current at
       ff_hot 680, 510 and 380 nA (275 nA)
   * - ``cmb`` fed at three times its current, its NMOS widened by as much, so its
       level stays
     - 1158 us
     - ``cmb`` is within 20 mV of its level at 0.63 ms (0.94 ms as built), but
       ``o2m`` dips deeper and the overshoot grows to 84 mV
   * - ``vbo`` held to ``vref`` in power-down by a transmission gate like the o2 holds
     - 1029 us
     - power-down current at ff_hot 320 nA, park error at tt -11.8 mV

With ``vbo`` pulled down in power-down the output pair conducts there, and the
output mirror's diode side no longer matches what its saturated output side sinks,
so the park moves. The power-down current is a listed miss, and each of those
versions raises it by more than a tenth. None of the four is kept, and the row stays
in ``signoff/pending`` at 1060 us.

The bench figures are from ``signoff sim signoff/cenra.toml wake_parked`` at each
corner, with ``--at level=0.1666667`` for vdd/6, on the extracted core, 2026-12-25. The
attempts and the ideal holds were scratch copies of that run folder and of the
``power`` bench's, and are not kept.
