Common-mode loop margin with a two-unit error amplifier
=======================================================

With two bias units in each error amplifier branch, the first-stage common-mode loop
crossed at 8 to 11 kHz at tt with 39 to 49 degrees of margin, and at ff_hot, where
a unit with its well at mid-rail carries 12 nA, with 25 to 50 degrees.

Fix: one unit a branch. The loop now crosses at 4.9 to 5.2 kHz at tt with 52 to 55
degrees, and keeps 49 to 63 degrees at ff_hot and 68 to 76 degrees at ss_cold.

The figures are from the schematic, in the ``cmfb`` bench at the three levels, under a
behavioural stand-in for the regulated bias generator.
