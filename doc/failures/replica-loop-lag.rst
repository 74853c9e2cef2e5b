The vbi replica loop lags the signal
====================================

The ``vbi`` replica loop holds the input pair's current while the pair's wells, which
are the input, move with the signal: for each volt of output its gate must fall about
0.34 V at tt. The loop crosses at 345 Hz (``model`` and ``bias`` benches), so at 100 Hz it leaves about 9 mV of the
34 mV that ``vbi`` must move at 200 mV peak-to-peak, and the pair runs a quarter below
its current on the rising side of each period. The replica's drain, the loop's
high-gain node, then leaves its regulation (40 to 180 mV against 144 mV), the loop
amplifier's output sits at the rail for half of each period, and its return puts a
5 mV step on the output near 110 mV on the falling side. Seen as THD, this is most of
the 0.88 % at tt: with the pair current held, the model gives 0.22 %, and 0.28 % with
the transistors' own loop gain at 100 Hz (the model notes, section Model against
transistors). It was found in a transient of the
``thd`` circuit at tt with every node written, run on a copy of the ``model`` bench's
netlist and not kept.

Tries, each a change to the bias generator's schematic, run with ``signoff sim
signoff/cenra.toml thd --corner tt --samples 0`` and ``signoff sim signoff/cenra.toml
bias --corner tt --samples 0`` on patched copies, 2026-12-24 (extracted core). The
phase margin is that of the ``vbi`` loop, 61.6 deg before any change (``signoff sim
signoff/cenra.toml bias --corner tt --samples 0`` on the sources as committed):

.. list-table:: THD at tt and the vbi loop's margin
   :header-rows: 1

   * - Change
     - THD
     - vbi loop
   * - None
     - 0.88 %
     - 61.6 deg at 345 Hz
   * - Class-A sink 4 times (w=8) and 8 times (w=16)
     - not run
     - -59.4 deg at 2264 Hz; -92.6 deg at 3409 Hz
   * - A capacitor from the replica's well to ``vbi``, 2.6, 3.5 and 5.0 pF
     - 2.78, 3.88, 6.65 %
     - 57.4, 56.2, 54.7 deg
   * - Sink 4 times with the loop amplifier's mirror at l=1 and at l=0.5; sink twice
       with it at l=2
     - 0.79, 0.70, 0.64 %
     - -39.3, -33.4, 14.0 deg
   * - Sink and compensation capacitor together: twice and 64 um, three times and
       78 um, twice and 55 um, 1.5 times and 55 um
     - 0.88, 1.40, 0.79, 0.63 %
     - 8.5, -49.0, 5.2, 35.8 deg
   * - A second pull-down on the amplifier's output, w=0.42 at l=2, 4, 8 and 16
     - 0.63, 0.65, 0.63, 0.64 %
     - 27.8, 38.8, 44.4, 47.2 deg

Cause of each miss: the capacitor moves ``vbi`` with the wells, while the body effect
asks for the opposite, so it adds to the lag. Every change that gives the loop more
current to pull ``vbi`` down also raises its crossing, faster than the current,
because the loop's gain sits on the pull-down's transconductance, and the second pole,
at the amplifier's output, does not move; the margin goes first. The best try, the
second pull-down at l=16, takes THD at tt to 0.64 % with 47.2 deg, but still leaves the
amplifier at its rail for half of each period (its transient shows two steps where
there was one), and it was not run at ss_cold or ff_hot.

Fix: not made. A loop that follows 100 Hz without leaving its regulation needs its
crossing several times higher, which needs the amplifier's output pole moved up, a
redesign of the bias amplifier. The THD rows at ss_cold and ff_hot and the
``model_thd`` row stay in ``signoff/pending``, with this loop named there.
