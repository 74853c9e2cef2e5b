Reference loop without gain at ss_cold
======================================

The first cut's second stage drove only its pull-up from the first stage. The pull-down
was a fixed sink, a copy of a unit with its well on vdd, so at ss_cold it carried tens of
picoamperes. There ``vbg`` must sit 2 to 3 mV above vss, where an NMOS is in triode and its
current follows its drain. With the pull-up off (first-stage output at 242 mV) nothing in
the stage could move ``vbg``. It settled at 5.55 mV, the iref pin at 105.6 mV against a
154 mV level, and the loop gain was -10.9 dB with no crossover.

Fix: the pull-down is driven by the first-stage output, with its p-well tied to its gate
for the extra current at ss_cold, and it has no footer. The first stage's output is held
low in power-down, so the pull-up parks ``vbg`` at vdd. The pull-up is two W = 0.42 um,
L = 8 um devices in series. A single L = 2 um pull-up set a crossover current of nanoamperes
at ff_hot, and the loop crossed over at several kHz with a negative margin there. At ss_cold
``vbg`` is then 2.79 mV, the pin 151.1 mV, a unit at mid-supply drain carries 2.38 nA, and
the loop gain is 10.1 dB with a 99.8 degree margin at 76 Hz. The margins are 58.8 degrees
at tt and 77.6 degrees at ff_hot.

The figures are from the schematic, in the operating point and loop-gain runs of the
``bias`` bench at each corner.
