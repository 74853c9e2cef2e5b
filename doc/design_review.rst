Design review
=============

The plan was reviewed before design by reading and hand calculation, with no
simulation. The findings below were fixed in the plan and are covered by the
benches named beside them. The row on the light load is a case from a second review
of the plan, which the sampling bench confirmed on the schematic before it was fixed.

The first circuit met its rows at tt only, because its bias reference failed at both
ends of the corner range. The plan's bias window and power-down were rewritten from
its figures and reviewed again by reading and hand calculation. Those findings follow
the first table, each with the part of the design that answers it and the run that
covers it.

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
     - kit poly resistors in series with C1 and C2 (5.5 Mohm today), and the phase
       margin taken at the worst unity crossing
     - ``sampling`` (20 pF behind a clocked kit switch, 0.5 pF of wiring) and its row
       sampling_ripple; ``pm_last`` printed by ``openloop`` and ``cmfb``
   * - Wiring alone on ``out``: 27 kHz oscillation at tt and cold or high-supply
       crossings, which a coarse early reading hid
     - serious
     - 1.4 Mohm and 7.5 pF from ``out`` to vss
     - ``sampling``, switch left open, input step; crossings record
   * - Datasheet conditions wider than the runs: process, THD and unity-gain crossings,
       the ``iref`` sink, which release the wake-up times, the park drift
     - minor
     - each condition named where the figure stands
     - crossings record; ``signoff sim`` at the crossings; wake runs

Review of the bias change
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The window is closed at the proposed gate drive: with VSG reaching 0.25 V a
       unit carries at most 1.6 nA at ss_cold and at least 2.0 nA at ff_hot
     - serious
     - a two-stage amplifier holds the ``iref`` pin and drives ``vbg`` to within a few
       mV of vss at ss_cold and of vdd at ff_hot; ``vbb`` is strapped to ``vbg``; the
       reference is 4.25 units, so a unit runs near 2.35 nA
     - ``bias`` (pin, ``vbg``, ``vbb``, unit current, every corner; row bias_pm);
       ``function`` prints the pin, ``vbg``, ``vbb`` and ``vbi``; the mismatch record
       at ss_cold and ff_hot (``make mismatch``)
   * - The input PMOS cannot carry the first-stage current at ss_cold with ``in`` at
       5vdd/6
     - serious
     - the pair is sized for that case and sits behind a shared current cap on ``vbg``
       that saturates only at ff_hot; ``vbi`` is regulated by a quarter-scale replica of
       the pair and its cap, with its well on ``vcm``
     - ``openloop`` prints the first-stage current at each level and corner; rows ugf
       and thd
   * - A mirrored current in the vdd/2 stack puts ``vref`` near a rail
     - serious
     - ``vref`` comes from a long, narrow pair across the supply that stays alive in
       power-down, helped while running by a second pair that power-down cuts; the
       loops regulate on a level of their own
     - ``bias`` prints ``vref`` and the level at every corner; ``power`` prints the park
       error
   * - A ``cmfb`` hold replica has no current to set it in power-down
     - serious
     - ``cmfb`` is left free, so its own capacitance keeps the running level; the o1
       clamps and the o2 and ``cm2`` holds are released by ``ready``
     - ``wake`` prints ``cmfb`` at release against its settled level and the largest
       output excursion after each release; row wake
   * - ``vbb`` restarts from vdd on currents that its own level starves
     - serious
     - ``vbb`` is driven by the reference amplifier's second stage, whose pull-down is an
       NMOS driven from the first stage, with a start-up kick at release
     - ``wake`` prints the ``vbg`` and ``vbb`` travel after each release; row wake
   * - The 1 nA power-down current and ss_cold operation exclude each other
     - minor (stretch)
     - the core's stages share one NMOS footer sized for a few mV of drop at ss_cold;
       the stretch row stays printed, unmet, with its analysis
     - ``power`` at ff_hot (``pd_na``); stretch row pd_current
   * - The ``cmfb`` bench rebuilt the core from its stage blocks
     - serious
     - the bench drives ``cenra_ota`` and measures the loop from two closed-loop AC
       runs, so it follows the drawn core
     - ``cmfb`` on the extracted core; row cmfb_pm
   * - The output park is weak
     - minor
     - see the pending list for the park error at each corner
     - ``power`` prints ``park_error_mv`` at every corner
   * - Ideal capacitors sat inside the cell that is drawn
     - serious
     - wire-load estimates left the core with the drawing, and the p-well junction
       stand-ins moved to ``cenra_buffer`` and to the benches that hold the core
     - the layout script reports the ideal elements that it leaves out (none);
       ``signoff run signoff/cenra_ota.toml`` (LVS)
   * - The pseudoresistors follow ``vbg`` across the whole supply
     - serious
     - each pseudoresistor is an NMOS with its gate on vdd beside a PMOS on ``vbg``, and
       the gain-stage NMOS bodies moved from ``cm2`` to a regulated well, so ``cm2``
       carries no junction current
     - ``openloop`` prints ``cm2`` against the o2 common mode at every corner; row gain

Review of the regulated bias and the re-sized core
--------------------------------------------------

The regulated bias generator and the core re-sized for it were reviewed at commit
f886bcc by reading the specification, the plan and the changed netlists, and by
running the project's benches and scratch decks at ss_cold, tt and ff_hot, with
thirty fixed mismatch seeds on the bias loops. The scratch decks are not part of the
project. Rows without a fix stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ``vbi`` loop's phase margin falls below 45 degrees under mismatch at tt: 3
       of 30 seeds with ``in`` at vdd/2 (worst 38.3 degrees) and 10 of 30 with ``in``
       at vdd/6 (worst 26.7 degrees), while the ``bias`` bench reads one draw at vdd/2
     - serious
     - none yet; open
     - the reviewer's scratch loop deck at f886bcc; ``make mismatch`` runs the
       ``bias`` bench at ss_cold and ff_hot only, at vdd/2
   * - In power-down at ff_hot the output stage's current caps leak about 94 nA into
       ``out`` past the footer, the park driver carries it, and the clamps and holds
       pull ``vref`` to 300 mV, so the held nodes sit far from their running levels
     - serious
     - the output stage moved from the footer to vss, so its own mirror sinks what its
       PMOS leak and the park driver only corrects the difference (park error
       -6.4 mV at tt, -3.4 mV at ff_hot, -38.5 mV at ss_cold); the current caps
       still leak at VSG = 0, and pd_current stays far above its stretch limit
     - ``power`` (``park_error_mv``, ``pd_na``); ``wake`` (``held_step_mv``)
   * - At ss_cold the kick drags the ``iref`` pin through the reference's Miller
       capacitor to a few mV after release and after a supply ramp, and it recovers
       only on the reference's small surplus over the 10 nA sink: this is the wake
       miss at ss_cold
     - serious
     - none found in three passes on the bias; open, with the attempts in the design
       failure note on the slow wake at ss_cold
     - ``wake`` at ss_cold (row wake); ``function`` prints the pin
   * - At ss_cold the reference loop has about 9 dB of gain and under mismatch ``vbg``
       spreads from 0.3 to 7.4 mV; one seed in 30 leaves the loop railed
     - minor
     - none yet; open
     - the reviewer's scratch operating-point runs; ``bias`` prints the loop gain
   * - At ff_hot ``vbi`` sits at the rail, the ``vbi`` loop has no gain and the input
       pair runs on its current cap at 2.75 times its tt current
     - minor
     - accepted: the current cap is what holds the pair at ff_hot; the ``bias`` bench
       prints the ``vbi`` loop's gain beside its margin
     - ``bias`` at ff_hot; ``openloop`` stage currents
   * - The ``vbo`` loop of the output stage regulates only at tt; at ss_cold ``vbo``
       rails and the output stage runs at 41 to 73 nA
     - minor
     - none yet; open
     - ``openloop`` and ``function`` print the output-stage current at every corner
   * - The reference amplifier's offset lifts the ``iref`` pin 23 to 75 mV above its
       level at ff_hot, where the reference has less VSD than its copies and a unit
       reaches 3.5 nA in one seed
     - minor
     - none yet; open
     - ``bias`` prints the pin and the level; ``make mismatch``
   * - The bias re-settles slowly after release at tt and ff_hot (``vbg`` settles in
       2.4 and 1.5 ms), and the kick overshoots at ff_hot
     - minor
     - the regulation level is now held in power-down; the ``vbg`` recovery is still
       slow
     - ``wake`` prints ``vbg_settle_us`` at every corner

Review of the output damping branch
-----------------------------------

The RC branch from ``out`` to vss was reviewed at commit 127cdc4 by reading the
specification, the plan and the output stage's netlist, and by running scratch decks
of the schematic core with a loop cut at ``inm`` and input steps, at tt and at every
crossing of ss and ff with 0.27 and 0.33 V and 0 and 70 C, with 0 to 20 pF on ``out``.
Those decks load the kit's ``sky130.lib.spice`` models, while the project's benches
load its combined models through ``signoff sim``. No transient rang with the branch,
and without it tt with 0.5 pF oscillated by 120 mV.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The branch adds most of its 7.5 pF at the crossing: into 20 pF every corner
       loses 3 to 6 degrees and 1 to 9 %. On the reviewer's models at ss, 0.27 V,
       0 C, ``in`` at vdd/2, the unity-gain frequency falls from 2049 to 1866 Hz and the
       margin from 41.4 to 36.7 degrees. The project's models give 2411 Hz and 57
       degrees there (extracted, the whole run), and 2633 Hz and 58.1 degrees on the
       schematic (``signoff sim`` with ``--schematic``, 2026-12-25)
     - serious
     - none yet; open. A branch of 3.75 pF through 2.8 Mohm gave back 1.7 degrees and
       let the light-load loop rise above unity again
     - ``openloop`` at ss_cold (rows ugf and pm); ``signoff/pending``, rows ugf and
       review findings
   * - At ss, 0.33 V, 0 C, ``in`` at 5vdd/6, the ``op`` on the reviewer's models lands
       at ``out`` = -0.374 V with the kit resistor in the branch, and at the right level
       with an ideal one or a nodeset
     - minor
     - none needed on the project's models, where the same crossing gives 2714 Hz and
       72.2 degrees worst in the crossings record; ``openloop`` prints ``in_mv`` and the
       o1 level from each ``op``
     - crossings record, ``openloop`` at ss 0.33 V 0 C
   * - Found after the review: from a long power-down at ss_cold, ``in`` at vdd/2, the
       branch slows the wake-up from 900 to 1060 us
     - minor
     - none kept after four attempts; open
     - row wake_parked
