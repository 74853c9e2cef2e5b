Slow wake-up from vbo parked at vdd
===================================

``vbo`` was parked at vdd until ``ready`` and pulled down by one bias unit. The
output pair's gates load it with several pF, so at ss_cold, where ``vbo`` runs within
10 mV of vss, the pull-down took most of a millisecond, and the release with ``in``
at 5vdd/6 settled to 1 mV in 1.89 ms.

Fix: ``vbo`` is left at its running level through power-down, where nothing drives
it, and the current-sense loop works with four units of pull-down. The same release
settles in 934 us at ss_cold, 494 us at tt and 422 us at ff_hot.

The figures are from the schematic, in the ``wake`` bench, under a behavioural
stand-in for the regulated bias generator.
