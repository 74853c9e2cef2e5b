Single-stage bias amplifier short of the rails
==============================================

A tail-less body-driven amplifier driving ``vbg`` directly reached 8.5 mV at ss_cold and
0.29 V at ff_hot, where a unit needs 2.5 mV and 0.32 V (gate and well together). Near a
rail its output device is in triode, and the body input, with about an eighth of the gate
transconductance, would need some 0.4 V between its wells to make up the difference. The
iref pin then fell to 22 mV at ss_cold and the reference ran at 6.4 nA.

Fix: a second stage, a small PMOS from vdd against a sink copied from the reference, so that
``vbg`` reaches either rail with the first stage near mid-supply, and ``vbb`` strapped to
``vbg``.

The figures are from the schematic, in the operating point of the ``bias`` bench.
