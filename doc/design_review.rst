Design review
=============

The plan was reviewed before design by reading and hand calculation, with no
simulation. The findings below were fixed in the plan and are covered by the
benches named beside them. The last row is a case from a second review of the plan,
which the sampling bench confirmed on the schematic before it was fixed.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Input PMOS gates on a fixed bias while their bodies swing with the input: the
       first-stage current moves about three times each way over the swing, and the
       unity-gain frequency, phase margin and THD follow it
     - serious
     - ``vbi`` comes from a reference PMOS whose n-well sits on the output, so the
       input PMOS keep their mirrored current at any input level
     - ``openloop`` and ``cmfb`` at vdd/6, vdd/2 and 5vdd/6; rows ugf, pm, cmfb_pm, thd
   * - The ``pfet_01v8_lvt`` VSG spread between ss_cold and ff_hot (about 0.35 V) is
       wider than the supply
     - serious
     - CI corners are tt, ss_cold and ff_hot; the reference PMOS is placed from the
       sizing tables; the benches sink ``iref`` through a kit NMOS mirror; sf and fs
       are a crossing outside CI
     - ``make tables``; ``iref_pin_mv`` printed by ``function``; the crossings (not
       run yet)
   * - The gain stage had no current source, so its current followed the thresholds
       and the o1 level left the first stage's window
     - serious
     - NMOS driven from o1 with PMOS source loads on ``vbg``
     - row gain at every corner; ``o1_cm_mv`` printed by ``openloop``
   * - In power-down the input NMOS pulled o1 to vss, turned the gain stage on and the
       holds fought it
     - serious
     - every stage sits behind one supply cut-off, o1 is clamped to vref, the holds touch no
       node that a powered stage drives, and the output park has its own driver
     - ``power`` (``pd_na``, ``park_error_mv``); row wake
   * - ``cm2`` near vdd/2 forward-biases the gain-stage NMOS source junctions, which a
       teraohm pseudoresistor cannot feed
     - serious
     - pseudoresistors of about 300 Mohm at tt, gated from ``vbg``, with
       capacitors beside them
     - ``cm2_offset_mv`` printed by ``openloop`` at every corner; row gain
   * - C3 on o1m closes a positive loop around the last two stages
     - serious
     - C3 runs from out to o1p; C1 and C2 each span one inverting side; the error
       amplifier takes ``cm2`` on its inverting input
     - rows function_tt, pm, cmfb_pm; the planted fault ``c3_on_o1m``
   * - The output-stage transconductance and C3 did not give the planned bandwidth
     - serious
     - 100 nA a branch in the output stage and C3 of 3.6 pF
     - rows ugf and pm at the three input levels
   * - With C1 and C2 alone the output pole pair is barely damped at 20 pF and moves
       into the right half-plane when the converter's switch leaves only wiring
       (0.5 pF): the buffer oscillates by 230 mV between samples while every bench
       with 20 pF still passes
     - serious
     - 1.4 Mohm kit poly resistors (about 1/gm2 at tt) in series with C1 and C2, and
       the phase margin taken at the worst unity crossing
     - ``sampling`` (20 pF behind a clocked kit switch, 0.5 pF of wiring) and its row
       sampling_ripple; ``pm_last`` printed by ``openloop`` and ``cmfb``
