Input p-well current through the electrode at ff_hot
====================================================

With the input at 5vdd/6 at ff_hot, the buffer missed by 3.94 mV. The input NMOS
and the ``cmfb`` diode have their p-well on ``inp``, forward-biased by about 0.27 V
against their sources, and that well drew 12.5 nA through the 100 kOhm electrode.
The netlist gave each device the junction area of unshared fingers (W times
0.29 um on both source and drain), about twice what the drawn fingers share.

Fix: the input NMOS and the diode carry the areas of their shared diffusions (five
source and four drain strips for the eight-finger input devices). The well current
fell to 6.9 nA and the error to 2.30 mV, still over the 2 mV limit. The rest comes
from the third stage in triode within 55 mV of vdd and from ``cmfb`` at its floor
(59 mV). A smaller input NMOS lifts ``cmfb`` off the floor, but it costs the
``cmfb`` range at ss_cold with the input at vdd/6.

.. list-table:: Tracking error in mV at ff_hot, in at 5vdd/6, and at ss_cold, in at vdd/6
   :header-rows: 1

   * - Input NMOS, W/L in um
     - ff_hot
     - ss_cold
   * - 64/1, unshared areas
     - 3.94
     - 1.27
   * - 64/1
     - 2.30
     - 1.27
   * - 56/1
     - 2.17
     - 1.99
   * - 48/1
     - 2.01
     - 3.80
   * - 32/1
     - 1.76
     - 21.8
   * - 32/0.5
     - 2.05
     - 27.6

A third pass, on the regulated bias generator and the drawn core, took the input
NMOS to 56/1 um and the ``cmfb`` diode to 14/1 um: 2.17 mV at ss_cold with ``in`` at
vdd/6, 12.5 mV at ff_hot as extracted (12.8 mV before), and the ``cmfb`` margin at
ff_hot fell to 44.3 degrees (``signoff sim signoff/cenra.toml function openloop cmfb``
at ss_cold and ff_hot, 2026-12-24). It was not taken.

The table's figures are from the schematic, in operating points of the closed buffer at the
``function`` bench's levels, under a behavioural stand-in for the regulated bias
generator, with the output stage still behind the footer. The first two rows repeat
in the ``function`` bench (3944 and 2297 uV at ff_hot).
