Output pole pair peaking at 10 kHz
==================================

The first compensation (C1 = C2 = 0.2 pF, C3 = 3.6 pF, gain stage at 10 nA) gave an
open-loop response that rose again by 24 dB near 9 kHz, above the first unity
crossing. The peak moved with the load as one over its square root, so it was the
non-dominant pole pair of the reverse nested Miller loop. The o2 nodes carry about
3 pF of output-stage body capacitance, and with 1/gm2 near 3.5 Mohm the damping term
was close to zero.

Fix: the gain stage runs at 30 nA a side, which lowers 1/gm2 to about 1.2 Mohm, and
C1 and C2 are 1.3 pF. The peak fell below -9 dB, with 95 to 100 degrees of margin at
the first crossing at tt.

The figures are from the schematic at tt, in the loop of the ``openloop`` bench with loads from 1 to 200 pF.
