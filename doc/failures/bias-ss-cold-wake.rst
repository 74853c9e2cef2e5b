Slow reference recovery after release at ss_cold
================================================

This failure is open. At ss_cold the ``wake`` bench reads 1540 us (limit 1000 us), and
``vbg`` settles 1116 us after the release with the input at 5vdd/6.

In power-down at ss_cold the park switch charges ``vbg``, the Miller capacitor and the iref
pin by picoamperes, so they stand near 205 mV rather than at vdd. At release the kick takes
``vbg`` to about 40 mV within 50 us, and the 11 pF Miller capacitor drags the pin to
10 mV to 20 mV. The pin and the Miller capacitor, some 13 pF, must then be recharged by
what the reference carries above the sink, 1.1 nA at 0.7 ms after release and 0.64 nA
(9.90 nA against 9.26 nA) at 1.2 ms. The pin is at 104 mV 1.9 ms after release in the
``function`` bench.

``vbg`` cannot go lower to speed this up. Within a few millivolts of vss its pull-down is
in triode, where its output conductance is about ten times its transconductance, and as
the pin rises the Miller capacitor injects its current into ``vbg``. At 1.2 ms the
pull-down carries 0.67 nA with ``vbg`` at 5.1 mV, nearly all of it Miller current. In the
operating point the low-frequency stage gains are 2.3 (first stage), 0.14 (``vbg``
driver) and 14 (reference into the pin), and the loop crosses over at 80 Hz with 9 dB of
gain.

The following did not help:

- Kick pull-ups at L = 0.35 um drive the kick to vdd at ss_cold, but a W = 2 um,
  L = 0.35 um PMOS leaks 131 nA with its gate on vdd at ff_hot.
- Kick pull-ups of W = 2 um at L = 1 um leave the wake-up time at 1549 us.
- An NMOS follower (W = 64 um) from vdd onto the pin, gated by the kick, loads the kick,
  which then rises to only 50 mV, even with W = 4 um pull-ups.
- A four times wider ``vbg`` pull-down holds the pin at its level at ss_cold (155.5 mV), but
  at ff_hot the loop gain falls to 6.6 dB and the pin rises to 234 mV.
- Half the Miller capacitor leaves 40 degrees of margin at tt, and the capacitor moved
  from the pin to vdd leaves 20 degrees at ff_hot and -27 degrees at tt. The margin at tt is
  set by the first-stage output, a pole near 760 Hz (50 fF against 0.24 nS).

The figures are from the schematic, in the ``bias``, ``function`` and ``wake`` benches at
each corner (run ``final`` and one run for each variant above) and in copies of the
``function`` bench at ss_cold that save the reference currents (run ``fn_cur_final``);
the stage gains are from an AC run of the ``bias`` bench (run ``gfin``).
