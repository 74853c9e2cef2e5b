Output-stage replica could not hold the current at the corners
===============================================================

The first output reference was a diode-connected replica of the output PMOS, with its
well on ``cm2`` and its own share of the stage's current cap, sunk by a mirror of the
bias unit. With the wells at mid-rail, a PMOS at ff_hot still conducts with its gate
above its source, where a diode-connected copy carries nothing, so ``vbo`` stopped
about 30 mV below vdd and the stage ran 300 nA a side against 115 nA at tt. At
ss_cold the sink fell into triode with ``vbo`` at 36 mV, and the stage ran 21 to
44 nA a side.

Fix: the reference senses the stage itself. A fortieth copy of the output diode,
mirrored four times onto ``vbo`` against four units of pull-down, holds the diode side
at 40 units wherever the gate can reach. ``vbo`` now goes within 13 mV of vss at
ss_cold, and at ff_hot the stage's shared cap of 320 units sets the current.

The figures are from the schematic, in operating points at the ``function`` bench's
three levels, under a behavioural stand-in for the regulated bias generator.
