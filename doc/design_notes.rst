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

At vdd/2 the stages give 23, 22 and 18 dB (Gmb1/Go1 = 72/4.9 nS, Gm2/Go2 = 812/62 nS,
Gmb3/Go3 = 1.41/0.19 uS at tt). The PMOS current sources, L = 1 um at gds/ID of
1.4 per V, hold stages 2 and 3 down. At vdd/6 and 5vdd/6 the output NMOS or PMOS
has only 50 mV across it, less than the four thermal voltages that weak-inversion
saturation needs, and the third stage falls to a gain of two or three.

Attempts on the gain row, all at tt (``openloop``, schematic), at vdd/6, vdd/2 and
5vdd/6:

1. First cut, input PMOS at L = 2 um: 56.2, 64.1 and 47.5 dB.
2. Input PMOS and the ``vbi`` reference at L = 4 um, pseudoresistors at half the
   width: 58.4, 66.6 and 50.1 dB. This is the present design.
3. Every PMOS source and its reference at L = 2 um and twice the width, tried in a
   copy and not taken: 61.4, 74.5 and 55.7 dB, but the phase margin at vdd/2 fell to
   28 degrees and the output rang by 47 mV with the sampling switch open, so the
   compensation would have to be sized again for about four times the o2
   capacitance.

The swing ends stay short of 66 dB in every attempt, for the saturation reason
above.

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
