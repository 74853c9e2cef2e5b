Reference loop margin on the drawn core
=======================================

With the drawn core extracted into every bench, the reference loop's phase margin at tt
fell from 54 to 38.3 degrees (``bias`` deck of ``signoff run signoff/cenra.toml``,
unity gain at 536 Hz against 347 Hz on the schematic). The extraction adds about
0.5 pF of wiring on ``vbg`` and 0.7 pF on ``vbb``, on the second stage's output, which
lowers its pole toward the crossover.

Fix: the Miller capacitor across the reference went from 11 to 22 pF, which moves the
crossover down. On the extracted core (``signoff sim signoff/cenra.toml bias`` and
``wake`` at each corner) the margin is 51.7 degrees at tt, 77.4 at ss_cold and 82.2
at ff_hot, and the wake-up is 630 us at tt, 1648 us at ss_cold and 60 us at ff_hot.
