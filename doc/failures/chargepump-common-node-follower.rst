Pump steering node following the detector's edges
=================================================

The first redesign for 15.4 uA kept the steering between the pump cascodes and out but made the
switches small (1/0.35 PMOS, 1/0.15 NMOS) and gave the dummy path series devices matching the
hold switches of the out path. Up and down pulses from the detector then had equal widths at
every vctrl, but the skew of zero net charge still moved with vctrl.

.. list-table:: First redesign
   :header-rows: 1

   * - Corner
     - zero charge at 0.5 V (ps)
     - at 0.85 V (ps)
     - at 1.2 V (ps)
     - gain error (%)
   * - tt
     - +6.5
     - -18.0
     - -24.7
     - 16.2
   * - ss
     - +7.9
     - -22.5
     - -19.1
     - 16.7
   * - ff
     - +3.3
     - -14.9
     - -28.3
     - 18.6

Moving the hold switches ahead of the steering and narrowing the cascodes roughly halved the
spread. The net charge with ref and fb aligned was then -0.15, +0.14 and +0.26 fC at 0.5, 0.85 and
1.2 V (tt), still about 25 ps of spread at 15.4 uA.

Cause
-----

A steering switch whose drain is out works as a source follower near one end of the range (the
NMOS pair at high vctrl, the PMOS pair at low vctrl). Its common node then follows the gate.
The detector's rising edges settle slowly (dn reaches 1.76 V 80 ps after its mid-swing
crossing), and around the crossing both switches of a pair are off, which pulled the NMOS
common node down by up to 90 mV at 1.2 V. The node recovers through the switch over about
100 ps, a large part of a 250 ps pulse, and the charge lost depends on vctrl.

The detector's loading was not the cause. On the refined form, its recorded waveforms replayed
into the pump from ideal sources gave the charges of the detector-driven run again at 0.5, 0.85
and 1.2 V (-0.15, +0.14 and +0.25 fC). Ideal 40 ps edges gave -0.18, -0.15 and -0.14 fC, and
make-before-break edges (20 ps on the incoming gate, 80 ps on the outgoing one) gave -0.06,
-0.05 and -0.06 fC.

Fix
---

Each switch pair now has its own skewed inverters, so the incoming switch turns on before the
outgoing one turns off. The figures of the design as built are in the note on the pump's charge
per pulse near balance.

Runs: ``python -m phasering.benches.pump --corner CORNER`` on this design's netlist with a
coarse grid of 15 skews (schematic), and short runs of the pump alone driven from ideal and
recorded sources at tt.
