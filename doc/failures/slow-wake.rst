Slow wake-up from o1 clamped to vss
===================================

With o1 clamped to vss in power-down, the release at vdd/6 took 935 us to settle to
1 mV at tt, in the first form of the ``wake`` bench, which powered down again without
a second supply ramp. The first stage has to lift o1 from vss to one gain-stage VGS
with 5 nA through the Miller capacitors, and meanwhile the gain stage drives o2 to
the rail and the output swings the wrong way before it settles.

Fix: o1 is clamped to ``vref``, within about 10 mV of its operating level. The gain
stage cannot turn on in power-down because every stage sits behind the supply
cut-off. In the same bench the release then settled in 772 us. In the present bench,
where each release follows its own supply ramp, it settles in 750 us at tt.

The figures are from the schematic, in the ``wake`` bench at tt.
