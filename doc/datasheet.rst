Cenra datasheet
===============

Cenra is a 0.3 V rail-to-rail unity-gain buffer hard macro in SKY130 for an
energy-harvesting ECG patch. It drives the 20 pF sampling capacitor of a 0.3 V
converter from an electrode of 100 kOhm, so the converter needs no charge pump. The
core is a body-driven three-stage OTA closed at unity gain, biased in weak inversion
from a 10 nA reference, with reverse nested Miller compensation and a power-down pin.
Its power-down inverter is a pair of transistors in the core, and Cenra has no clocked
logic, so there is no logic view.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.27 to 0.33 V, and 0 V
   * - in
     - input
     - vss to vdd, through the electrode's 100 kOhm
   * - out
     - output
     - follows ``in`` into 20 pF at the kit's tt, ss and ff processes, parked near
       vdd/2 in power-down
   * - pd
     - input
     - power-down when high, held high while vdd ramps
   * - iref
     - input
     - 10 nA sunk while ``pd`` is low, off while ``pd`` is high (see Operating
       conditions)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Process
     - the kit's tt, ss and ff corners
   * - Supply
     - 0.27 to 0.33 V
   * - Temperature
     - 0 to 70 C
   * - Reference current
     - 10 nA into ``iref`` from a kit NMOS mirror (nfet_01v8_lvt, W/L 10/4 um) whose
       input current is off while ``pd`` is high, with 2 pF on the pin for the bias
       loops' margin
   * - Source
     - 100 kOhm electrode
   * - Load
     - 20 pF, or the converter's wiring alone while its switch is open, down to 0 pF

The corners are tt (process tt, 0.30 V, 27 C), ss_cold (ss, 0.27 V, 0 C, high
passives) and ff_hot (ff, 0.33 V, 70 C, low passives).

Every figure assumes the reference sink above, as in every testbench. The wake-up
depends on it: a sink kept on through power-down wakes the buffer more slowly, and
misses the wake-up limit at tt, 0 C (note 5 under Results).

At the kit's fs process the bias generator does not reach its operating point. At
0.27 V, 0 C the ``iref`` pin sits at vdd and ``vbg`` at 12 mV, so every current source
runs fully on, and no loop margin can be measured. ``out`` then does not follow ``in``
(137 mV of tracking error at 0.27 V, 0 C, and 14.5 mV at 0.33 V, 70 C). At the kit's
sf process, 0.33 V, 70 C, the input pair's bias loop (``vbi``) has a phase margin of
-25.4 deg and is unstable. These runs are in the crossings record, and the bias
generator's figures at fs are from ``signoff sim records/crossings.toml bias`` on
2026-12-25.

Results
-------

Every transistor figure is from the extracted core (capacitance only) and the bias
generator's schematic, from ``signoff run signoff/cenra.toml`` on 2026-12-25, unless
another run is named. Where three values are given they are at ``in`` = vdd/6, vdd/2
and 5vdd/6.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - Tracking error
     - at most 2000 uV
     - 640 uV
     - 874 uV
     - 12800 uV
     - missed at ff_hot
   * - Open-loop gain
     - at least 66 dB
     - 46.2, 55.9, 35.6 dB
     - 34.6, 51.1, 30.4 dB
     - 39.4, 51.4, 31.5 dB
     - missed
   * - Unity-gain frequency, 20 pF
     - at least 2 kHz
     - 3.04, 3.52, 2.36 kHz
     - 2.59, 2.41, 1.74 kHz
     - 6.37, 7.44, 4.18 kHz
     - missed at ss_cold, 5vdd/6, and at ss, 0.27 V, 70 C, 5vdd/6 (3)
   * - Phase margin
     - at least 45 deg
     - 64, 63, 75 deg
     - 68, 57, 63 deg
     - 53, 52, 69 deg
     - met
   * - Phase margin, common-mode loop
     - at least 45 deg
     - 50, 48, 50 deg
     - 83, 68, 72 deg
     - 56, 54, 58 deg
     - met
   * - Phase margin, bias loops, 2 pF on ``iref``
     - at least 45 deg
     - 51.7 deg
     - 80.4 deg
     - 82.2 deg
     - met
   * - Start-up, error 5 ms after the supply ramp
     - at most 2000 uV
     - 16 uV
     - 124 uV
     - 843 uV
     - met
   * - THD, 200 mV peak-to-peak at 100 Hz
     - at most 1 %
     - 0.87 %
     - 1.25 %
     - 2.74 %
     - missed at ss_cold and ff_hot, and at the crossings tt 70 C, ss 0.33 V 0 C,
       ss 0.27 V 70 C and ff 0.27 V 70 C (4)
   * - Input noise, 10 Hz to 1 kHz
     - at most 400 uVrms
     - 33 uVrms
     - 34 uVrms
     - 26 uVrms
     - met
   * - Wake-up to within 1 mV
     - at most 1000 us
     - 609 us
     - 1693 us
     - 74 us
     - missed at ss_cold (5)
   * - Wake-up to within 1 mV from a long power-down, ``in`` at vdd/2 (project row)
     - at most 1000 us
     - 493 us
     - 1060 us
     - 88 us
     - missed at ss_cold (5)
   * - Power
     - at most 140 nW at tt
     - 78.2 nW
     - 37.2 nW (1)
     - 171.9 nW
     - met
   * - Power-down current (stretch)
     - at most 1 nA at ff_hot
     - 6.3 nA
     - 0.31 nA (1)
     - 275 nA
     - missed
   * - Output with the switch open, 0.5 pF, 2.1 to 2.4 ms after a 10 mV step
     - at most 1000 uV peak-to-peak
     - 0.28 uV
     - 0.16 uV
     - 0.06 uV
     - met
   * - CMRR
     -
     - 69.8 dB
     - 53.3 dB
     - 32.7 dB
     - reported
   * - Offset sigma, 30 seeds
     -
     - 2.22 mV
     -
     -
     - reported
   * - Model THD against transistors
     - within 3 dB at tt
     - 9.1 dB (2)
     -
     -
     - missed
   * - Model unity-gain frequency (project row)
     - at least 2 kHz at tt
     - 2958 Hz, model (2)
     -
     -
     - met

(1) ``signoff sim signoff/cenra.toml power --corner ss_cold`` on the same sources,
since the whole run takes the power bench at tt and ff_hot only. The power-down
current is read after 10 ms of power-down and is still falling at ss_cold: a scratch
copy of the bench run on to 100 ms gives 0.20 nA.

(2) The ``model`` bench of the same run: the model gives 0.303 % and
the transistors 0.868 %; four tries are recorded. The model and its comparison are in
the model notes.

(3) 1668 Hz, from ``signoff sim signoff/cenra.toml openloop --corner ss_cold --at
temp=70`` on the same sources.

(4) 1.79 % at tt, 0.30 V, 70 C, 1.84 % at ss, 0.33 V, 0 C, 1.28 % at ss, 0.27 V,
70 C and 1.46 % at ff, 0.27 V, 70 C, from ``signoff sim records/crossings.toml thd``
(``signoff/cenra.toml`` with ``--at temp=70`` at ss_cold for ss, 0.27 V, 70 C) on the
same sources. THD is met at tt, 0 C (0.996 %), tt, 0.33 V (0.94 %) and ff, 0.33 V, 0 C
(0.58 %).

(5) The ``wake`` bench releases ``pd`` twice, each time 2.9 ms after a supply ramp
(see the wake curve), and the figure is the slower release, with ``in`` at vdd/6 after
the second ramp. The ``wake_parked`` bench starts from the operating point with ``pd``
high, which is where a power-down long enough for every parked node to settle leaves
the macro. It misses at ss_cold, and with ``in`` at vdd/6 it gives 4234 us there, 250
us at tt and 77 us at ff_hot (``signoff sim signoff/cenra.toml wake_parked --at
level=0.1666667`` at each corner on the same sources). The design failure note on the
slow wake from a long power-down gives the cause and the attempts.

At ss_cold the wake-up also depends on what comes before the release, and after
running a longer power-down wakes more slowly. With ``in`` at vdd/6 throughout, a
release 3, 50 and 200 ms after the first supply ramp took 2715, 1987 and 1137 us, and a
release after running and then 3, 50 and 200 ms of power-down took 746, 945 and
1386 us. With the reference sink kept on through 50 ms of power-down that release took
1915 us at ss_cold and 1023 us at tt, 0 C, against 945 and 523 us with the sink gated.
These are scratch copies of the ``wake`` bench with the sequence changed, run by
``signoff sim`` on the extracted core from the same sources, 2026-12-25, and the decks
are not kept.

At ff_hot the tracking error and the THD are raised by the extraction's junction
areas, which put the whole diffusion of a net on one device in the input p-well.
With each device at its own areas the same decks gave 2.23 mV and 0.55 %, in a run
made before the output's damping branch was added, which left both figures as
extracted unchanged. The THD misses at the three hot crossings are met on the core's
schematic, which gives 0.56 % at tt, 70 C, 0.75 % at ss, 0.27 V, 70 C and 0.80 % at
ff, 0.27 V, 70 C. At ss, 0.33 V, 0 C the schematic misses too, at 1.48 %. The
schematic figures are from the same ``signoff sim`` commands with ``--schematic``,
2026-12-25. Every unmet row, with its analysis and the tries made, is listed in
``signoff/pending``.

While the converter's switch is open only its wiring loads ``out``. A 1.4 Mohm
resistor and 7.5 pF in series from ``out`` to vss, inside the output stage, damp the
output pole pair there, and the row on the output with the switch open (0.5 pF of
wiring, a 10 mV input step, 0.5 us steps) is met at the three corners. Kicked the
same way with 0 and 0.5 pF on ``out`` at the three input levels, the buffer settled at
every tt, ss and ff corner and crossing of the supply, temperature and passive ranges;
those runs are described in the design failure note on the light load.

Curves
------

The curves are drawn by ``records/plots.py`` (``make plots``, run on 2026-12-25) from
``signoff sim`` runs of the benches at tt on the extracted core and the bias
generator's schematic. The model's curves use the parameters that the ``model`` bench
took in the same run.

.. figure:: plots/openloop.png

   Loop gain and phase of the unity-gain loop into 20 pF (``openloop`` bench), at
   ``in`` = vdd/6, vdd/2 and 5vdd/6.

.. figure:: plots/thd.png

   THD at 100 Hz against amplitude: the model, and the transistors (``thd`` bench
   with its amplitude set). From 100 mV peak-to-peak up the model is 2.5 to 3.0 times
   low, which the model notes trace to the bias loop's amplifier, and at 25 and 50 mV
   1.5 and 1.3 times high, which they do not explain.

.. figure:: plots/noise.png

   Input-referred noise density with the 100 kOhm electrode (``noise`` bench), and
   the model's density at vdd/2.

.. figure:: plots/wake.png

   The ``wake`` bench: the supply ramps in power-down, ``pd`` is released at 3 ms with
   ``in`` at 5vdd/6; the supply is cut and ramps again, and ``pd`` is released at
   10 ms with ``in`` at vdd/6. In power-down the output is parked near vdd/2.

.. figure:: plots/power.png

   Power from vdd with the bias generator (``power`` bench) at each corner.

Layout
------

The core is 355 by 257 um, drawn by ``layout/cenra_ota.py``; the plot is from
``layout/plot.py``.

.. image:: layout.png
