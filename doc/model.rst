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
     - (1 + Tcm) A3 / (gtail3 / (2 gmirror3)), Tcm the common-mode loop gain through ``cmfb``
   * - Offset variance
     - the sum over stages of (sigma_Ik / (gmk times the gain before stage k))^2
   * - Input noise density
     - 2 (Sid1(f) / gm1^2 + 2 x 2qI2 / (gm2 A1)^2), Sid1 = white + flicker / f
   * - Tracking error
     - e = (dv/dt) / (2 pi fu(v)) + edc(v)

The distortion is the tracking error of the closed loop. The loop is an integrator of
crossing fu, so the error is the output's slope over 2 pi fu, on top of the error edc
that the buffer holds at that level in DC (its finite gain, its offset at that level and
the electrode's drop of the input well current). fu and edc change with the output
level, which is where the harmonics come from: the input stage's body-effect curvature
moves gm1, and near a rail the output device leaves saturation and A3 falls, which
raises C1/A3. The error is evaluated at the output's own level and slope by a few
fixed-point passes, and the harmonics are read from one period.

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
- The drain noise of one input PMOS and one input NMOS, each alone at its mid-supply
  terminal voltages, at 10 Hz and 10 kHz, split into white and 1/f parts.
- The current spread of 32 mismatch copies of each matched device at its mid-supply
  terminal voltages, which gives each stage's current offset.

It writes them to ``model_parameters.json`` with their units, reads them back (a
missing, garbled or mislabelled file fails), and prints the model's gain, crossing,
CMRR, offset and noise beside the transistors' THD and noise from the same netlists.

Model against transistors
-------------------------

From ``signoff sim signoff/cenra.toml model --corner tt`` on 2026-12-24 (extracted
core, bias schematic). The transistor gain, crossing, CMRR and offset are from the
``openloop`` bench of the whole run on the same sources.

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
     - 2367 Hz
   * - CMRR at vdd/2
     - 35.5 dB
     - 69.8 dB
   * - Offset sigma
     - 2132 uV
     - 2198 uV (30 samples)
   * - Input noise, 10 Hz to 1 kHz
     - 32.3 uVrms
     - 32.8 uVrms
   * - THD, 200 mV peak-to-peak at 100 Hz
     - 0.223 %
     - 0.877 %

The THD differs by 11.9 dB, over the 3 dB of the ``model_thd`` row. Two forms of the DC
term were run:

.. list-table::
   :header-rows: 1

   * - DC term of the tracking error
     - Model THD
     - Apart
   * - 1. (v - vdd/2) / A(v) plus the electrode drop of the well current
     - 0.521 %
     - 4.51 dB
   * - 2. edc(v), read from the operating points (kept)
     - 0.223 %
     - 11.9 dB

The first form puts 2 mV of error at 5vdd/6, where the ``function`` bench and the
operating points hold under 0.7 mV, so it was replaced by the second although the first
lands closer. Its closer figure came from a wrong DC error.

The loop gain at 100 Hz is not what is missing. An ac run of the ``openloop`` circuit
at tt gives 35.5, 43.6, 43.2, 39.2, 33.6 and 22.7 at 50, 100, 150, 200, 225 and 250 mV,
and the model 40.4, 47.1, 46.7, 43.0, 38.9 and 24.9, 8 to 16 % higher. The model's
unity-gain frequency is 25 to 33 % high because the transistors roll off faster above
300 Hz. A transient of the ``thd`` circuit with every inner node written shows where the
distortion comes from: the electrode node is clean (second harmonic 0.044 mV), while the
common-mode nodes carry large harmonics (``vbi`` 8.8 mV, ``cmfb`` 5.1 mV, ``cm2``
3.5 mV of second harmonic), because the input common mode is the signal itself. The
``vbi`` loop holds the pair current against the moving wells with a crossing near
345 Hz, so at 100 Hz ``vbi`` swings 19.4 mV, and each millivolt on it moves the current
of both sides by about 0.18 nA (6 nA over n UT). The ``cmfb`` loop cancels most of that common-mode
current, and what is left reaches o1m and o1p through different impedances, because C3
sits on o1p alone, so it appears as a differential error. The model's distortion is
differential only. Its CMRR expression, which would carry that
path, takes the output pair's current cap as a tail, but at tt the cap works in triode,
and the expression is 34 dB short at vdd/2. Both stay in ``signoff/pending``.

Planted fault
-------------

The project row ``model_ugf`` holds the model's own unity-gain frequency at tt to the
specification's 2 kHz. The planted fault ``input_nmos_body_on_vss`` ties the input
NMOS bodies to vss, as for a plain NMOS load, so only the PMOS bodies take the input.
On it the model's crossing falls to 1352 Hz (``signoff sim signoff/cenra.toml model
--corner tt`` on a patched copy, 2026-12-24), against 2958 Hz without it, and the
output no longer reaches 5vdd/6, so the model gives no THD.
