Design notes
============

Cenra is a body-driven three-stage OTA closed at unity gain, biased in weak inversion
from the 10 nA reference. The core is drawn, and its capacitance-only extraction stands
in every bench. Figures marked extracted come from ``signoff run signoff/cenra.toml`` on
2026-12-25 unless another run is named; figures marked schematic name their run.

Operating point
---------------

Every PMOS current source is a number of units, ``pfet_01v8_lvt`` W = 4 um,
L = 1 um, with its gate on ``vbg`` and its well on ``vbb``. A unit holds one current
over the corners only between 2.0 and 2.8 nA, and only if its gate and well travel
from near vss at ss_cold to near vdd at ff_hot, so the bias generator regulates them
to about 2.35 nA a unit. Stage currents are printed by every bench, summed over the
devices that meet each stage's nets, so that they can be read on the extraction.

.. list-table:: Stage currents, extracted, ``function`` bench at the end of its run (in at vdd/6)
   :header-rows: 1

   * - Branch
     - Plan
     - tt
     - ss_cold
     - ff_hot
   * - Input pair, a side
     - 5 nA
     - 5.92 nA
     - 4.58 nA
     - 14.1 nA
   * - Gain stage, both sides
     - 20 nA
     - 38.8 nA
     - 38.8 nA
     - 41.9 nA
   * - Output stage, both branches
     - 200 nA
     - 160 nA
     - 90.3 nA
     - 358 nA
   * - Bias generator from vdd, ``iref`` included
     - 25 nA
     - 17.9 nA
     - 15.2 nA
     - 50.8 nA

Power at tt is 78.2 nW (extracted). At ff_hot it is 171.9 nW, above twice tt,
because the input pair runs on its current cap and the bias generator draws three
times its tt current; that case is in ``signoff/pending``.

Bias generator
--------------

The reference is 4.25 units (W = 17 um) carrying the 10 nA of the ``iref`` pin, so a
unit runs near 2.35 nA. A two-stage amplifier holds the pin on a level of its own
(a symmetric pair across the supply, cut in power-down) and drives ``vbg``. Its first
stage is a body-driven PMOS pair without a tail into an NMOS mirror; its second stage
is an inverter whose NMOS is driven from the first stage and whose p-well is tied to
its gate, so that ``vbg`` can be pulled to within 3 mV of vss at ss_cold with gain left.
``vbb`` is strapped to ``vbg`` by a metal strap, so the same driver and its NMOS
pull-down move the wells. A 22 pF Miller capacitor from ``vbg`` to the pin makes
``vbg`` the dominant pole with 2 pF on the pin.

``vbi`` comes from a replica that is a quarter of the input pair and its current cap
(three cap units on ``vbg`` in series with W = 128 um, L = 2 um on ``vbi`` with its well
on ``vcm``), sunk by a copy of 0.375 of the reference and held at the level by a second
amplifier of the same kind with a class-A output. ``vref`` is a long, narrow pair
across the supply that stays alive in power-down, helped while running by a second
pair that power-down cuts. ``ready`` is a small copy of the reference into an NMOS held
low by ``pd``. A kick pulls ``vbg`` and ``vbi`` down at release until ``ready`` and the
pin are both up.

.. list-table:: Bias generator, extracted core as its load, ``bias`` bench of the whole run
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``iref`` pin and its level
     - 157.6 and 149.3 mV
     - 135.5 and 154.7 mV
     - 186.9 and 162.3 mV
   * - ``vbg`` and ``vbb``
     - 146.2 mV
     - 3.8 mV
     - 318.6 mV
   * - ``vbi``
     - 214.7 mV
     - 33.4 mV
     - 329.6 mV (vdd)
   * - Unit current, W = 4 um on ``vbg`` at mid-supply drain
     - 2.46 nA
     - 2.30 nA
     - 2.64 nA
   * - Reference loop: DC gain, unity-gain frequency, margin
     - 57.4 dB, 323 Hz, 51.7 deg
     - 6.5 dB, 42 Hz, 114.7 deg
     - 55.4 dB, 188 Hz, 82.2 deg
   * - ``vbi`` loop: DC gain, unity-gain frequency, margin
     - 51.6 dB, 345 Hz, 61.6 deg
     - 19.7 dB, 105 Hz, 80.4 deg
     - -77.0 dB: ``vbi`` at vdd, the pair held by its cap
   * - Bias current from vdd, running and in power-down
     - 18.1 nA, 0.13 nA
     - 15.2 nA, 0.09 nA
     - 51.5 nA, 4.05 nA

At ss_cold the reference loop has 6.5 dB of gain, so the pin sits 19 mV below its
level, and in the ``function`` bench, with the core's wells on ``vbb`` and the release
sequence, it is still at 77 mV when the levels are measured. After release the pin is
dragged down through the Miller capacitor and recharged on about 1 nA, which sets the
wake-up at ss_cold (three passes are in the design failure note on the slow wake at
ss_cold).

Signs
-----

.. list-table::
   :header-rows: 1

   * - Path
     - Sign
     - How it was checked
   * - inp to out
     - non-inverting
     - ``function``: the output follows the source at all three levels
   * - inm to out
     - inverting
     - ``openloop``: the loop gain starts at 0 degrees and the closed buffer is stable
   * - o1p to out, through C3
     - inverting, so C3 is a Miller capacitor
     - the planted fault ``c3_on_o1m`` moves C3 to o1m and fails ``function_tt`` by
       147 mV
   * - o1p to o2p and o1m to o2m, across C1 and C2
     - inverting
     - read from the netlist: the gain-stage NMOS gates are on o1, drains on o2
   * - cmfb to o1 to o2 to cm2
     - non-inverting, so ``cm2`` drives the error amplifier's inverting side
     - ``cmfb``: the loop measured from two closed-loop runs is met at every corner
       (row cmfb_pm)

Gain
----

The gain is judged at the worst of vdd/6, vdd/2 and 5vdd/6 in the ``openloop`` bench.
The figures in this section are from the schematic under a behavioural stand-in for
the regulated bias generator (a unit ``pfet_01v8_lvt`` W = 4 um, L = 1 um on ``vbg``
and ``vbb`` held at 2.35 nA, ``vbi`` from the plan's replica sunk by 2.5 nA), each from
``signoff sim signoff/cenra.toml openloop --corner CORNER``.

At vdd/2 and tt the stages give 19.5, 22.3 and 14.6 dB, from the differential input to
o1, from o1 to o2 and from o2 to the output. At vdd/6 the output NMOS, and at 5vdd/6
the output PMOS, has about 50 mV across it, less than the three to four thermal
voltages that weak-inversion saturation needs, and the third stage falls to 4.0 and
-4.6 dB. The first stage falls at the corners as well: at ss_cold o1 sits within
60 mV of the pair's source, and at ff_hot the input NMOS drives o1 down to about
95 mV, so the stage gives 0.2 to 11.4 dB at ss_cold and 10.5 to 15.5 dB at ff_hot.

.. list-table:: Open-loop gain in dB at vdd/6, vdd/2 and 5vdd/6
   :header-rows: 1

   * - Design
     - tt
     - ss_cold
     - ff_hot
   * - First cut: gain-stage loads of eight L = 1 um units, output pair at
       L = 2 um, output NMOS mirror at L = 2 um
     - 46.1, 56.4, 36.0
     - 36.5, 51.0, 30.5
     - 34.0, 48.9, 20.2
   * - Present design: the first cut with the input NMOS at its shared-diffusion
       junction areas and the output stage on vss
     - 46.5, 56.4, 36.0
     - 49.6, 50.9, 30.8
     - 34.2, 49.2, 24.1
   * - Try 1: gain-stage loads at L = 2 um and twice the width, the well-bias feed
       likewise
     - 49.2, 59.6, 39.0
     - 34.1, 54.5, 33.5
     - 36.3, 50.5, 20.8
   * - Try 2: try 1, and the output NMOS mirror and its current sense at L = 4 um and
       twice the width
     - 49.6, 60.6, 39.1
     - 39.2, 53.6, 33.5
     - 36.9, 51.4, 20.9
   * - Try 3: try 1, and the output PMOS pair at L = 4 um and twice the width
     - 49.6, 62.4, 40.7
     - 38.7, 57.1, 35.3
     - 35.4, 51.6, 22.5
   * - Try 4: present design, and the gain-stage NMOS at twice the width
     - 47.9, 57.8, 37.4
     - 37.0, 56.1, 35.2
     - 34.6, 46.8, 20.1

The present design gains 13 dB at ss_cold with ``in`` at vdd/6, where the output
NMOS no longer stands on the supply cut-off, and 4 dB at ff_hot with ``in`` at 5vdd/6,
where less well current leaves the input. Under the first cut of the regulated bias
generator, in the same bench, it gives 46.2, 56.0 and 35.9 dB at tt and 38.4, 50.4
and 25.0 dB at ff_hot. That generator does not start at ss_cold yet.

None of the tries was taken. Try 1 took the ``cmfb`` phase margin at ff_hot to
32.6 degrees (``cmfb`` bench), because the higher o2 resistance raises the
common-mode loop gain as well. Try 2 took the main loop's phase margin at ff_hot to
43 degrees, through the larger ``dio`` capacitance, and try 3 to 29 degrees at vdd/6
with four times the o2 well capacitance (its vdd/2 margin gave no reading). Try 4
lowers o1 by about 23 mV, which lifts the input pair's current at ss_cold, but it took
the main loop's margin at ff_hot to 46 degrees at vdd/2 and cost 12.6 dB at ss_cold
with ``in`` at vdd/6.

Longer loads add 2 to 4 dB and leave the swing ends about 45 dB short. What limits
the gain there is headroom, not output resistance. Within 55 mV of a rail the output
device is in triode whatever its length, and at ss_cold and ff_hot the first stage
works at the edge of its window between the gain stage's VGS and the pair's source.
The regulated bias spreads that VGS over about 90 mV between the corners even with
the gain-stage well regulated.

Common-mode loops
-----------------

The error amplifier compares ``cm2`` with ``vref`` on the bodies of two single-unit
PMOS branches into an NMOS mirror on the substrate. Its output current lands on the
``cmfb`` diode, an NMOS in the ``inp`` p-well fed by a quarter-side copy of the pair
(one cap unit in series with 16 pair units on ``vbi``), so that the diode follows the
pair over the corners. ``cm2`` is the midpoint of two pseudoresistors, each an NMOS
with its gate on vdd beside a PMOS on ``vbg``: 3.3 Gohm at tt, 19.8 Gohm at ss_cold
and 0.22 Gohm at ff_hot (schematic, core designer's runs), with 0.5 pF beside each.
The gain-stage NMOS sit in a p-well ``cmb`` of their own, set by a quarter-scale
replica with its gate on ``vref``, so ``cm2`` carries no junction current and stays
within 6.3 mV of the o2 common mode at every corner (``openloop``). The output NMOS
mirror shares that well.

Output stage
------------

A shared current cap of 320 units on ``vbg`` feeds two body-driven PMOS of 96 units
at L = 2 um with their wells on o2p and o2m. Their gate ``vbo`` is set by sensing the
stage current: a fortieth of the diode side is mirrored onto ``vbo`` against a pull-down
of four units, so the diode side settles at 40 units. A diode-connected replica cannot
do this, because at ff_hot the stage runs with its gate above its source.

Compensation
------------

C3 is 3.0 pF from out to o1p. C1 and C2 are 1.3 pF from o1 to o2, each in series with
5.5 Mohm of ``res_xhigh_po``, whose zero holds the margin at ff_hot.

With the converter's switch open only its wiring loads ``out``, and the output pole
pair then rings at 20 to 30 kHz. Its damping comes from an RC branch in the output
stage, 1.4 Mohm of ``res_xhigh_po`` in series with 7.5 pF of MIM from ``out`` to vss.
At the ring the resistor is the larger part of the branch and loads ``out`` with
about 0.6 uS. At the 2 to 8 kHz crossing the branch still adds most of its 7.5 pF to
the 20 pF load, and at dc it carries nothing. The ``sampling`` row holds it, and the design
failure note on the light load has the measurements and the other tries. ngspice
gives those resistors no noise, so the ``noise`` bench leaves them out. The nulling
resistors' noise reaches the input well below the integrated figure, and from 10 Hz to
1 kHz the branch's 7.5 pF passes less than 10 fA per root hertz of the damping
resistor's noise into ``out``.

Distortion
----------

At 100 Hz the loop gain is the unity-gain frequency over 100 Hz, about 24 at tt and
18 at ss_cold with ``in`` near vdd, and that frequency falls by a third from vdd/6 to
5vdd/6 because the third stage is in triode near vdd. The tracking error is then
larger at the top of the swing, and its asymmetry is the second harmonic. Running the
input pair at 1.5 times its first share (the ``vbi`` replica sunk by a copy of
0.375 of the reference) took THD at tt from 1.04 to 0.88 %; twice the share starves the pair's
current cap at ss_cold. The three tries are in the design failure note on distortion
at tt and ss_cold; ss_cold and ff_hot stay in ``signoff/pending``.

Most of the figure at tt comes from a second cause, found while comparing the error model with the transistors: the
``vbi`` replica loop crosses near 350 Hz, so at 100 Hz it lags the moving wells by about
9 mV, the pair runs a quarter below its current on the rising side, and the loop's
amplifier sits at its rail for half of each period. Giving the loop more current to pull
``vbi`` down raised its crossing faster than its margin allowed; the tries are in the
design failure note on the replica loop's lag.

Power-down
----------

``pd`` high pulls ``vbi`` and ``vbg`` to vdd in the bias generator and cuts its
branches. The input and gain stages sit on one NMOS footer of 158 units (``vssc``),
sized for a few mV of drop at ss_cold, with its p-well lifted by one unit. The output
stage returns to vss, so that in power-down its own mirror sinks what its PMOS leak
and the park driver corrects only the difference. o1 is clamped and o2p, o2m and
``cm2`` are held at ``vref`` through transmission gates released by ``ready``.
``cmfb`` is left free, so its capacitance keeps its running level: at release it sits
16 mV from its settled level at tt, -47 mV at ss_cold and 235 mV at ff_hot
(``wake``, extracted), and the wake-up is met at tt and ff_hot with it. Isolating
``cmfb`` was not built. The output is parked by a symmetric pair of diode-connected
PMOS switched in by ``pd``: the park error is -7.6 mV at tt and -4.6 mV at ff_hot
(extracted) and -39.0 mV at ss_cold (``signoff sim signoff/cenra.toml power --corner
ss_cold``, extracted), where it is still drifting after 10 ms.

``vbo`` is left free as well, and after a long power-down at ss_cold it has leaked far
from its running level. The wake-up from a long power-down then misses there, as the
design failure note on the slow wake from a long power-down describes.

The power-down current at ff_hot is 275 nA (extracted), almost all of it the output
stage's current cap at VSG = 0. An lvt PMOS cannot be turned off at ff_hot (2.0 nA a
unit at VSG = 0 with no body bias), and the output stage is not behind the footer.

Driven p-wells
--------------

Every driven NMOS body is an isolated p-well over deep n-well at vdd. Its junction is
carried as the zero-bias capacitance of the kit's ``pw2dn`` model, because the model
itself stops the transients in ngspice 45 (design failure note "Kit well diode stops
the transients"). The drawn core holds kit devices only, so these capacitors sit in
``cenra_buffer`` on the core's inner nets by hierarchical name (``xota.cmb``,
``xota.fb``) and in the benches that hold the core directly.

Drawn core
----------

``layout/cenra_ota.py`` draws the core from its netlist: devices of one kind and body
in a row inside their own well, rows facing shared routing channels, the input pairs
as ABBA rows with a dummy at each end, MIM capacitors, tap rings, and labels on every
port, every driven well and every net that a bench probes. The cell is 355 um by 257 um.
