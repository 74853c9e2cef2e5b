Output mirror wells loaded o2 at ff_hot
=======================================

The output NMOS mirror first had its bodies on o2p and o2m, as in the earlier output
stage. At ff_hot the o2 common mode sits near 0.18 V, so each p-well junction is
forward-biased by that much. One device of the mirror's size (W = 800 um, L = 1 um)
then draws 6.5 nA of junction current and loads its o2 node with 171 nS, more than
the gain stage's own transconductance. The gain stage lost 7 to 9 nA a side to the
wells, o1 fell to 35 to 60 mV and the buffer missed by 14 to 59 mV across the three
input levels.

Fix: the mirror's bodies moved to ``cmb``, the gain stage's regulated well, which is
forward-biased at ss_cold, where the mirror needs the lower VGS, and sits near vss at
ff_hot.

The figures are from the schematic at ff_hot, in an operating point of the device
alone and of the buffer at the ``function`` bench's three levels, under a behavioural
stand-in for the regulated bias generator.
