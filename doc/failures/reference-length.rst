Input PMOS lengthened without its reference
===========================================

Lengthening the input PMOS from L = 2 to 4 um for gain, without the same change to
the ``vbi`` reference in the bias generator, cut the first-stage current and the
unity-gain frequency fell to 1.4 kHz. The reference and the input PMOS must have the
same length and finger width, since the mirror ratio depends on both.

Fix: the reference is W = 24 um, L = 4 um, nf = 4, half of one input device.

The figures are from the schematic, in the ``openloop`` bench at tt.
