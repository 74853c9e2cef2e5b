Reference loop latched with vbg at vss
======================================

The first two-stage reference loop had its second-stage sink copied from a unit whose well
is on ``vbb``. With ``vbg`` and ``vbb`` at vss that copy carries about twelve times its
share at tt, and the body-driven first stage, pushed into moderate inversion, no longer told
the iref pin from the level (4 % between its sides for 0.16 V on their wells at ff_hot). The
operating point then had ``vbg`` at 1 to 16 mV with the iref pin at vdd, at tt and ff_hot.

Fix: the sink copies a unit whose well is on vdd, which the pull-up, forward-biased by
``vbb``, beats at vss; the first-stage sides are a quarter of an L = 4 unit, which stay in
weak inversion; a W = 1 um follower from the iref pin lifts ``vbg`` should it ever sit at
vss with the pin high.

The figures are from the schematic, in the operating point of the ``bias`` bench.
