Pump output cascode tail
========================

The second redesign put the steering switches at the rails, between the mirror units and a
separate output cascode for out and for dummy. The switches then see a fixed voltage on both
sides, and the net charge no longer moved with vctrl. It carried a fixed up excess instead.

.. list-table:: Second redesign, 3/0.35 PMOS and 3/0.5 NMOS cascodes
   :header-rows: 1

   * - Corner
     - zero charge at 0.5 V (ps)
     - at 0.85 V (ps)
     - at 1.2 V (ps)
     - gain error (%)
   * - tt
     - -18.9
     - -16.9
     - -10.3
     - 12.5
   * - ss
     - -36.9
     - -29.1
     - -4.5
     - 12.4
   * - ff
     - -12.6
     - -13.2
     - -12.3
     - 12.8

Cause
-----

While its switch is off the output cascode keeps conducting in weak inversion, and its source
node falls by 0.3 to 0.4 V over the 10 ns period. Every pulse must first refill that node,
about 3 fC with a 12/0.5 cascode against 3.9 fC for 15.4 uA over 250 ps. The refill is drawn
from the mirror's drain node and is not complete when the pulse ends, so each pulse delivered
more than its current times its width (4.9 fC up and 4.5 fC down at tt, 0.85 V), and the two
sides differed by about 0.4 fC. Narrower and shorter cascodes cut the difference to 0.15 to
0.45 fC but lowered the output resistance, and up and down then differed by up to 8 % in their
steady currents (13.87 and 12.85 uA at ss, 0.5 V).

Fix
---

The switches went back between the pump cascodes and out, with make-before-break drive, as the
note on the pump's charge per pulse near balance describes.

Run: ``python -m phasering.benches.pump --corner CORNER`` on this design's netlist with a coarse
grid of 15 skews (schematic).
