vref dragged by the wells and holds
===================================

The first reference level was a PMOS stack of about 2 pA. It sat within 0.4 mV of
vdd/2 on its own, but in the buffer it read 0.175 to 0.2 V while running and sagged
to 0.06 V in power-down. The error amplifier's n-well on ``vref`` takes the forward
current of its p+ sources, and the hold switches leak into it from ``cmfb``, both in
picoamps, against about 11 Gohm.

Fix: a symmetric pair of diode-connected PMOS, each in an n-well on its own source,
at about 2.9 nA, which holds vref within 0.2 mV of vdd/2 at tt.

The figures are from the schematic at tt, in the ``function`` bench.
