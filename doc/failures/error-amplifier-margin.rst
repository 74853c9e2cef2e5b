Common-mode loop margin with a two-unit error amplifier
=======================================================

With two bias units in each error amplifier branch, the first-stage common-mode loop
crossed at 8.3 to 11.3 kHz at tt with 47 to 54 degrees of margin, and at ff_hot,
where a unit with its well at mid-rail carries 6 nA, with 40 and 42 degrees at vdd/6
and vdd/2.

Fix: one unit a branch. In the present design the loop crosses at 4.7 to 5.0 kHz at
tt with 53 to 56 degrees, and keeps 47 to 60 degrees at ff_hot and 68 to 75 degrees
at ss_cold.

The figures are from the schematic, in the ``cmfb`` bench at the three levels, under a
behavioural stand-in for the regulated bias generator.
