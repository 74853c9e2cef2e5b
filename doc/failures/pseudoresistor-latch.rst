Pseudoresistors that conduct one way latch cm2 above the rail
=============================================================

The first pseudoresistors were PMOS with gate and well on ``cm2``. Such a device
conducts when o2 is above ``cm2`` and hardly at all the other way, so coupling
through the capacitors at a power-down release pumped ``cm2`` to 0.36 V, above vdd.
The error amplifier then held ``cmfb`` low, o1 high and o2 at vss, and the buffer
stayed latched with the output at 0.25 V for a 0.15 V input.

Fix: the gates are on ``vbg`` and the wells on ``vbb``, so each device conducts the
same way in both directions (about 300 Mohm at tt), and ``cm2`` discharges as easily
as it charges.

The figures are from the schematic, in a transient of the core at tt with the supply ramp and release of the ``function`` bench.
