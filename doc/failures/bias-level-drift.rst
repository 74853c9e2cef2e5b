Regulation level drifting in power-down
=======================================

The level pair was cut at its bottom only. In power-down its top device pulled the level
towards vdd, so at tt the level stood at 208.8 mV at the end of the 3 ms power-down in the
``function`` bench. After release it returned through the pair's picoamperes and the two
split capacitors, reaching 155.1 mV after 1 ms and 151.2 mV after 1.9 ms, and the iref
pin followed it.

Fix: a W = 0.42 um, L = 4 um head cut by ``pd`` is placed above the pair, with the top
device's well on the head. The level then floats on its split capacitor through
power-down and stands at 152.8 mV at the end of it, and at 149.7 mV to 150.3 mV after
release.

This does not shorten the wake-up time at tt (579 us with the wider replica mirror in
place as well, 543 us before either change), because there the iref pin is held high by
the kick's overshoot on ``vbg`` rather than by the level.

The figures are from the schematic: the level from a copy of the ``function`` bench at tt
that saves it (runs ``fn_tt0`` before, ``fn_tt1`` after), the wake-up time from the
``wake`` bench at tt (runs ``orig`` and ``final``).
