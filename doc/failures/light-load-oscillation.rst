Oscillation with the sampling switch open
=========================================

With 20 pF on the output every bench passed. Behind a clocked kit switch, with only
0.5 pF of wiring while the switch is open, the output oscillated by 230 mV near
40 kHz, and a second unity crossing of the open-loop gain had -80 degrees of margin.
The damping of the output pole pair falls with the load, and at light load it turns
negative.

First fix: kit poly resistors in series with C1 and C2. A fixed resistor cannot follow
gm2 over the corners: 3.2 Mohm settled at tt but oscillated at ff_hot, where gm2 is
about four times larger, and 1.4 Mohm (about 1/gm2 at tt) held the ripple under
100 uV at all three corners. The resistors later went to 5.5 Mohm for the margin at
ff_hot. These figures are from the schematic, in the ``sampling`` bench at tt and
ff_hot.

The first fix did not hold
--------------------------

The ``sampling`` bench then read only the last 0.3 ms of a 0.5 ms open phase with a
2 us maximum step. The oscillation starts from the switch's opening kick and grows
about fourfold a millisecond, so it was still small in that window, and the coarse
step damped it further. Left open for 9.5 ms with a 0.5 us step, the extracted core
gave 36.5 mV peak-to-peak at tt in the last 0.3 ms. With a 10 mV input step it rang
at 25 to 29 kHz at tt and at tt 0 C, tt 0.33 V, ss 0.33 V 0 C and ff 0.33 V 0 C with
0.1 to 1 pF on ``out``, and settled at ss_cold, ff_hot and 70 C.

Where the damping goes, measured on the extracted core at tt with ``in`` at vdd/2 and
0.5 pF on ``out``:

- The unity-gain loop, cut at ``inm``, crosses at 3.5 kHz with 88 degrees, then
  rises above unity again from 19 to 31 kHz, by up to 10.6 dB. Its phase rises from
  -92 degrees at 3 kHz to +150 degrees at 31 kHz, so the loop itself holds a
  right-half-plane pair.
- With the unity-gain loop held for dc only, the core oscillates by itself (187 mV
  peak-to-peak at 0.5 pF, nothing at 20 pF). The unstable loop is the inner Miller
  loop of C3 and C1 (o1p, o2p, the output mirror, ``out``), not the unity-gain loop.
- The ring is at 27.0 kHz with a damping ratio of -0.003. Against ``out`` it moves o1p
  by 0.68, o1m 0.57, o2p 0.55, o2m 0.59, ``dio`` 0.25, ``vbo`` 0.44, ``vbi`` 0.48,
  ``cm2`` 0.39 and ``cmfb`` 0.14.
- Holding one side node at a time with 1 uF (tt 0 C, where the ring grows with a
  damping ratio of -0.034) gives +0.096 with ``vbo`` held, +0.026 with ``cmfb``,
  -0.011 with ``cm2``, -0.049 with ``vbi`` and -0.045 with ``vbg``. No side loop
  carries the ring alone.
- The output mirror's 2.58 uS against its 2 x 4.48 pF of gate capacitance puts a
  pole at 45 kHz on ``dio`` (schematic operating point), inside C3's inner loop,
  which runs through ``dio``.

The largest parts are therefore the load on ``out``, C1 and C2, and the mirror pole.
Each was tried, on patched copies of the core, with a 10 mV step through the
electrode and a damping ratio fitted to the output's ring 10 to 400 us after it. The
worst case found was ss 0.33 V 0 C, ``in`` at vdd/2, 0.1 pF.

.. list-table:: Light-load tries, damping ratio at ss 0.33 V 0 C, vdd/2, 0.1 pF
   :header-rows: 1

   * - Change
     - Damping ratio
     - What else it did
   * - None
     - -0.04
     - oscillates at tt, tt 0 C, ss 0.33 V 0 C and ff 0.33 V 0 C
   * - Nulling resistors at 2.75 Mohm, or at 8.25 and 11 Mohm
     - oscillates
     - 45 to 225 mV, ff_hot included at 2.75 Mohm
   * - Output mirror at L = 1 um, W = 400 um
     - 0.05
     - ``function`` at ss_cold 3.36 mV, ``cmfb`` margin 41.5 deg at ff_hot
   * - Output mirror at L = 0.5 um, W = 200 um, and C1, C2 at 1.5 pF
     - 0.14
     - ``cmfb`` margin 40.5 deg at tt, ``function`` at ss_cold 3.76 mV
   * - Output mirror at L = 1 um, C1 and C2 at 1.8 pF (2.3 pF)
     - 0.14 (0.18)
     - unity-gain frequency at tt 2044 Hz (1810 Hz)
   * - Output mirror at L = 0.5 um, C1 alone at 2.3 pF
     - 0.18
     - phase margin 34.7 deg at ff_hot
   * - Output mirror at L = 1 um with the gain stage, or the output stage, at 1.5
       times its current
     - 0.03, 0.08
     -
   * - ``vbo`` held by 8 pF to vdd, output mirror at L = 1 um
     - 0.09
     -
   * - 3.75, 7.5 or 11.2 pF of MIM from ``out`` to vss
     - 0.05, 0.11, 0.17
     - at 11.2 pF phase margin 44.7 deg and ``cmfb`` margin 40.9 deg at ff_hot
   * - 11.2 pF to vss through 5.5, 2.75 or 1.4 Mohm
     - 0.05, 0.19, 0.41
     - at 2.75 Mohm phase margin 54.9 deg at ff_hot
   * - 7.5 pF to vss through 2.75 or 1.4 Mohm
     - 0.19, 0.41
     - taken at 1.4 Mohm

Fix: an RC branch of 1.4 Mohm (``res_xhigh_po``) and 7.5 pF (four MIM of 30 by 30 um)
from ``out`` to vss in the output stage. At the pair's 20 to 30 kHz the resistor is
the larger part of the branch and damps ``out``. At the 2 to 8 kHz crossing the branch
still adds most of its 7.5 pF to the 20 pF load (the review of the branch measured 3 to
6 degrees and 1 to 9 % of unity-gain frequency at every corner), and at dc it carries
nothing. Every row that
held before still holds (``signoff run signoff/cenra.toml`` on a copy with the branch,
2026-12-25): phase margin 51.6 deg at ff_hot (57.8 before), ``cmfb`` margin 48.3 deg
at tt and 54.0 deg at ff_hot (46 and 45.2 before), unity-gain frequency 2358 Hz at
tt. The unity-gain frequency at ss_cold, 5vdd/6, fell from 1817 to 1735 Hz and the
wake-up at ss_cold rose from 1672 to 1693 us, both rows already missed there.
``sampling`` gives 0.28 uV at tt. Kicked with 0 and 0.5 pF on ``out`` at the three
input levels, the output's largest ring has a damping ratio of at least 0.28 at every
tt, ss and ff corner and crossing of the supply, temperature and passive ranges, and
the output moves by at most 7 uV 0.7 to 1.0 ms after the step. At the kit's sf process
the ring is damped by 0.15 (0.27 V, 0 C) and 0.49 (0.33 V, 70 C), and at fs the bias
generator does not reach its operating point. The branch costs one crossing outside
CI: at sf, 0.27 V, 0 C the phase margin fell from 51.1 to 40.6 degrees (``make
crossings``), where the unity-gain frequency is already 574 Hz.

The tries ran ``signoff sim`` on patched copies of the sources with scratch decks,
2026-12-25, on the extracted core; the decks are not kept.
