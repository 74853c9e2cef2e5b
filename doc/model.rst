Error and noise model
=====================

``cenra/model.py`` describes the closed buffer by three gain stages, each its
transconductance over the conductance at its output. The first stage is driven on the
bodies of the input PMOS and NMOS, so its transconductance is the sum of their body
transconductances on one side. The third stage turns the o2 difference into the output
through the body transconductance of the output pair.

Equations
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - Expression
   * - Open-loop gain
     - A = (gm1/go1)(gm2/go2)(gm3/go3)
   * - Unity-gain frequency
     - fu = gm1 / (2 pi (C3 + C1 / A3)), with A3 = gm3/go3
   * - CMRR
     - (gm1 / gres) (1 + Tcm) A3 / (gtail3 / (2 gmirror3)), gres the common-mode
       transconductance that the ``cmfb`` copy leaves, Tcm the common-mode loop gain
       through ``cmfb``
   * - Offset variance
     - the sum over stages of (sigma_Ik / (gmk times the gain before stage k))^2
   * - Input noise density
     - 2 (Sid1(f) / gm1^2 + 2 x 2qI2 / (gm2 A1)^2), Sid1 = white + flicker / f
   * - Tracking error
     - e = (dv/dt) / (2 pi fu(v) r(t)) + edc(v)
   * - Pair current ratio
     - r = exp(-(vbi(t) - vbi0(v)) / nUTt), vbi following vbi0 through a first-order loop of
       crossing fb that falls no faster than Isink / Cvbi, nUTt = (id / gm)(1 + 2 gms / gtail)

The distortion is the tracking error of the closed loop. The loop is an integrator of
crossing fu, so the error is the output's slope over 2 pi fu, on top of the error edc
that the buffer holds at that level in DC (its finite gain, its offset at that level and
the electrode's drop of the input well current). fu and edc change with the output
level, which is where the harmonics come from: the input stage's body-effect curvature
moves gm1, and near a rail the output device leaves saturation and A3 falls, which
raises C1/A3. The error is evaluated at the output's own level and slope by six
fixed-point passes, and the harmonics are read from one period. Where the last pass still
moves the output by more than a hundredth of the amplitude, the error is no longer small
beside the signal, the passes have not settled, and the model gives no figure.

fu is gm1 over the compensation, and gm1 is the input pair's body transconductance, which
in weak inversion scales with the pair's current. That current is held against the moving
wells by the ``vbi`` replica loop: at each level its gate has a DC place vbi0(v), 0.34 V
lower for each volt of output at tt. The loop follows that place as a first-order loop
crossing at fb, and it pulls ``vbi`` down only through its class-A sink, so a falling
``vbi`` moves no faster than the sink current over the capacitance on ``vbi``. A gate d
above its place carries exp(-d/nUTt) of the DC current: nUT is the pair's id over gm,
and the two sides share a tail on the current cap, whose output conductance gtail feeds
a change of current back as a source voltage, which the factor (1 + 2 gms/gtail) carries
(gms the source transconductance of one side). The model follows ``vbi`` over
three periods and scales fu by that ratio at each point.

The common-mode rejection starts at the input: a common-mode input moves an input side by
gm1, and the ``cmfb`` copy (a PMOS and a diode with their bodies on the input) moves the
loads' gates by nearly as much, so only gres = gm1 - gload (gmb,copy + gmb,diode) / g(cmfb)
reaches o1, divided by one plus the common-mode loop gain.

Parameters
----------

The ``model`` bench (``benches/model.py``, a command bench on the extracted core and the
bias generator) takes every parameter from block simulations at the same corner. It
fits nothing to a transistor answer.

- Operating points of the closed buffer with the electrode held at seven levels from
  vdd/12 to 11vdd/12: gm, gmbs, gds and drain current of every device that meets o1p, o2p,
  out and ``cmfb``, found by net in the expanded listing, and the current drawn through
  the electrode, and the electrode level less the output (edc).
- C3 and C1 from an ac run of the drawn MIM sizes at the corner.
- ``vbi`` at each level, the class-A sink current on it, the input PMOS's id, gm and
  source transconductance and the current cap's output conductance from the same
  operating points; the ``vbi`` loop's unity-gain frequency from
  voltage and current injection at its strap, and the capacitance on ``vbi`` from an ac
  run at 10 kHz with the replica's drain held by 1 F.
- The drain noise of one input PMOS and one input NMOS, each alone at its mid-supply
  terminal voltages, at 10 Hz and 10 kHz, split into white and 1/f parts.
- The current spread of 32 mismatch copies of each matched device at its mid-supply
  terminal voltages, which gives each stage's current offset.

It writes them to ``model_parameters.json`` with their units, reads them back (a
missing, garbled or mislabelled file fails), and prints the model's gain, crossing,
CMRR, offset and noise beside the transistors' THD and noise from the same netlists.

Model against transistors
-------------------------

From the ``model`` bench of ``signoff run signoff/cenra.toml`` on 2026-12-25 (extracted
core, bias schematic). The transistor gain, crossing, CMRR and offset are from the
``openloop`` bench of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - Gain, worst of vdd/6 to 5vdd/6
     - 34.0 dB
     - 35.6 dB
   * - Gain at vdd/2
     - 56.2 dB
     - 55.9 dB
   * - Unity-gain frequency, worst
     - 2958 Hz
     - 2358 Hz
   * - CMRR at vdd/2
     - 55.4 dB
     - 69.8 dB
   * - Offset sigma
     - 2132 uV
     - 2215 uV (30 samples)
   * - Input noise, 10 Hz to 1 kHz
     - 32.3 uVrms
     - 32.8 uVrms
   * - THD, 200 mV peak-to-peak at 100 Hz
     - 0.303 %
     - 0.868 %

The parameters of the replica loop in that run: fb 345.4 Hz, a sink of 99 pA, 7.82 pF on
``vbi`` and nUTt 80.5 mV. The THD differs by 9.1 dB, over the 3 dB of the ``model_thd``
row. Four forms of the distortion were run, each with every parameter from the block
simulations and none set from a THD figure. The first three ran on the core before the
output's damping branch was added, where the kept fourth gave 0.317 % against 0.877 %
(8.8 dB):

.. list-table::
   :header-rows: 1

   * - Distortion term
     - Model THD
     - Apart
   * - 1. DC term (v - vdd/2) / A(v) plus the electrode drop of the well current
     - 0.521 %
     - 4.51 dB
   * - 2. DC term edc(v), read from the operating points
     - 0.223 %
     - 11.9 dB
   * - 3. Try 2 with the pair current that the ``vbi`` loop gives, e-folding every id/gm
     - 0.553 %
     - 4.0 dB
   * - 4. Try 3 with the tail's feedback on the pair current (kept)
     - 0.303 %
     - 9.1 dB

The first form puts 2 mV of error at 5vdd/6, where the ``function`` bench and the
operating points hold under 0.7 mV, so it was replaced by the second although the first
lands closer. Its closer figure came from a wrong DC error.

Between the second and the third, the cause was found in a transient of the ``thd``
circuit at tt with every node written. The loop gain at 100 Hz was not it: an ac run of
the ``openloop`` circuit gives 35.5, 43.6, 43.2, 39.2, 33.6 and 22.7 at 50, 100, 150, 200,
225 and 250 mV, the model 40.4, 47.1, 46.7, 43.0, 38.9 and 24.9, and the second form
evaluated with the transistors' own loop gain at 100 Hz gives 0.281 %. Nor is it the
small-signal common-mode path: the same ac run with the common-mode input on both inputs
and on the replica's well refers 0.003 to 0.6 % of the common-mode input to the
differential input at DC from vdd/6 to 5vdd/6, which edc(v) already holds, and adds 0.03
to 0.06 % in quadrature at 100 Hz. These ac runs and the transient were copies of the
``openloop`` and ``thd`` decks on the ``model`` bench's netlist, run at tt on 2026-12-24
and not kept in the project. What the transient shows is the ``vbi`` replica loop: at 100 Hz it leaves about 9 mV of the
34 mV that ``vbi`` must move, which is a quarter of the pair current; the replica's drain
then leaves its regulation (40 to 180 mV against 144 mV), the loop amplifier's output
sits at the rail for half of each period, and the return gives a 5 mV step in the output
near 110 mV on the falling side. The third form carries the lag and the sink's limit,
with the pair current e-folding every id/gm of gate voltage, and lands 4.0 dB apart
(``--out build/m1``). That takes the pair as fed from an ideal source, while its current
cap has an output conductance of the order of the pair's own source transconductance, so
a change of the two sides' current moves their common source against it. The fourth form
carries that, and halves the current's response to the lag, so it lands further apart:
like the first form, the third's closer figure came from a term that the operating point
contradicts, and the fourth is kept. Neither carries the loop amplifier's own saturation
and return, which the transistors show as the step and as harmonics up to the fifth
(0.58, 0.49, 0.32 and 0.12 mV from the second to the fifth, where the model gives mostly
the second and third). At ss_cold the fourth form does not settle at two-thirds
of the supply peak-to-peak, since it lets ``vbi`` fall only at 2.4 V/s (a 19 pA sink on 7.8 pF) while
the transistors give 1.25 %: the fall limit takes the replica's drain as held, while in
the transistors it falls with ``vbi`` and pulls it down through the loop's 4 pF Miller
capacitor. The circuit tries on the loop are in the design failure note on the replica
loop's lag. The row stays in ``signoff/pending`` with the kept figure, 9.1 dB, and the
third form's 4.0 dB beside it.

The model's unity-gain frequency is 25 to 33 % high because the transistors roll off
faster above 300 Hz. Its CMRR is 14 dB short of the transistors': the copy's cancellation
is taken from small-signal figures at one operating point, and gres, the difference of two
figures near 96 nS, is 22 nS; a few nS of error in either moves the CMRR by several dB,
and the expression takes the output pair's current cap, which works in triode, as a tail.
The CMRR has no limit of its own and is reported.

Planted fault
-------------

The project row ``model_ugf`` holds the model's own unity-gain frequency at tt to the
specification's 2 kHz. The planted fault ``input_nmos_body_on_vss`` ties the input
NMOS bodies to vss, as for a plain NMOS load, so only the PMOS bodies take the input.
On it the model's crossing falls to 1352 Hz (``signoff sim signoff/cenra.toml model
--corner tt`` on a patched copy, 2026-12-24), against 2958 Hz without it, and the
output no longer reaches 5vdd/6, so the model gives no THD.
