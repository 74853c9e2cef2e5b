vref dragged by the core's hold switches
========================================

A long narrow pair (W = 0.42 um, L = 8 um) carries 12 pA at tt. The core's hold switches
and error-amplifier wells take 38 pA from ``vref`` at tt and 2.9 nA at ff_hot, so ``vref``
sat at 259 mV at tt and 209 mV at ff_hot, and the function bench missed by 85 mV at tt.

Fix: the bias loops hold the iref pin and the replica drain on their own level, a pair that
only the first-stage wells load; ``vref`` gets a W = 1 um booster pair while running, cut at
both ends in power-down. The function bench then reads 329 uV at tt. The long pair alone
still holds ``vref`` in power-down, where the core draws 4.9 nA through it at ff_hot.

The figures are from the schematic, in the ``bias`` and ``function`` benches.
