Design notes
============

Cenra is a body-driven three-stage OTA closed at unity gain, biased in weak inversion
from the 10 nA reference. Every figure here is from the schematic at tt (process tt,
0.30 V, 27 C) with ``in`` at vdd/2, from the ``openloop`` deck of
``signoff run signoff/cenra.toml`` on 2026-12-24, unless another run is named.

Operating point
---------------

Sizes follow the gm/ID and gmb/ID tables of ``make tables``; the points that the
blocks use are in the generated table of operating points. Every PMOS current source is a copy
of one unit, ``pfet_01v8_lvt`` W = 4 um, L = 1 um, at 0.25 nA/um with its well on
``vbb``. That density puts ``vbg`` and the ``iref`` pin at 181 mV at tt.

.. list-table::
   :header-rows: 1

   * - Branch
     - Plan
     - Schematic
   * - Input stage, a side
     - 5 nA
     - 4.4 nA
   * - Error amplifier, a branch, and the ``cmfb`` diode
     - 5 nA
     - 8.2 nA and 3.9 nA
   * - Gain stage, a side
     - 10 nA
     - 27.8 nA
   * - Output stage, diode and output side
     - 100 nA
     - 86.9 and 91.6 nA
   * - Macro from vdd, ``iref`` included
     - 265 nA
     - 283 nA (84.9 nW)

The error amplifier and the gain stage run above the plan's currents for loop
stability (see the design failure notes). The macro stays within the plan's 100 nW cap.

Nodes: o1 at 159 mV, o2p and o2m at 143 and 154 mV, ``cm2`` at 145 mV, ``cmfb`` at
212 mV, ``vbi`` at 142 mV, ``vbb`` at 154 mV and ``vref`` at 150.1 mV. The supply
cut-off drops 3.7 mV.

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
     - ``cmfb``: the loop broken at ``cm2`` starts at 0 degrees with 35 to 41 dB
   * - cm2 to the gain-stage NMOS bodies to o2
     - inverting
     - read from the netlist, and ``cm2_offset_mv`` stays within 4 mV at tt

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

The error amplifier is body-driven: ``vref`` on the bodies of its reference branch and
``cm2`` on those of its output branch, each branch a unit copy from ``vbg``. Its output
current lands on a diode-connected NMOS at the input NMOS density, fed with 5 nA, so
``cmfb`` is a mirror gate rather than a high-impedance node. The diode sits in the
``inp`` p-well so that the mirror follows the input level. Capacitors of 0.5 pF beside
the pseudoresistors carry the o2 common mode to ``cm2`` above the pseudoresistor
corner.

Compensation
------------

C3 is 3.6 pF from out to o1p, C1 and C2 are 1.3 pF from o1 to o2, each in series with
a 1.4 Mohm ``res_xhigh_po`` resistor. ngspice gives that resistor's body no noise, so
the ``noise`` bench leaves it out. Its 150 nV/rtHz reaches o1 through C1 as about
1.2e-16 A/rtHz at 100 Hz, about 1.7 nV/rtHz at the input, far below the 39 uVrms that
the bench integrates.

Power-down
----------

``pd`` high pulls ``vbi`` and ``vbg`` to vdd in the bias generator and cuts its
branches with NMOS footers. The three stages of the core share one supply cut-off, a
``pfet_01v8_lvt`` header gated by ``pd`` inside ``cenra_ota``, because the stages'
ports carry no switched rail. o1 is clamped to ``vref``, o2p, o2m, ``cm2`` and
``cmfb`` are held at ``vref`` through transmission gates, and the output is parked
by a separate symmetric pair of diode-connected PMOS. At ff_hot the macro draws
760 nA in power-down (``power`` deck at ff_hot), 406 nA of it through the lvt header,
so the stretch limit of 1 nA is far away; an NMOS footer for the core is the next step.

Driven p-wells
--------------

Every driven NMOS body is an isolated p-well over deep n-well at vdd. Its junction is
carried as the zero-bias capacitance of the kit's ``pw2dn`` model, because the model
itself stops the transients in ngspice 45 (design failure note "Kit well diode stops
the transients").
