Pump current against the ring's gain and lag
============================================

With the first-cut pump of 30.7 uA, the loop model at tt put the crossover at 3.72 MHz for
800 MHz in band 0 (N = 8), against the nominal 2 MHz, and the smallest phase margin over N,
band and band ends at 43.1 deg, against the specification's 50 deg.

Two things added up. The bands came out wider than planned, so Kvco/f is 1.16/V at that lock
point and up to 1.29/V elsewhere. The ring also follows a vctrl step with a time constant of
9.35 ns, because the starving references vbn and vbp settle slowly behind the nine stages'
gate load. That lag costs 12 deg at 3.7 MHz and was not in the plan's margin budget.

We tried changing the pump's mirror ratio from 3:1 to 3:2 by giving the reference and its copy for
the PMOS side two units each, which halves the pump current to 15.4 uA. The current is still
set across a res_high_po matched to the filter resistor, so Icp R holds at 112 mV at tt, ss
and ff. The model at tt then gives a 1.99 MHz crossover with 58.9 deg at 800 MHz and 57.0 deg
as the smallest margin. Up and down currents match within 0.7% over 0.5 to 1.2 V at all three
corners.

The change was withdrawn. At 15.4 uA the settling run at ss ended at -92.5 ps, outside the lock
window, and the inlock bench at ss drove one offset the wrong way, because the pump's residual
charge per cycle near balance now moves the phase twice as far. The pump went back to 30.7 uA
until that was mended. The pump was then redesigned to balance within 6 ps at every corner and
vctrl (see the note on the pump's charge per pulse near balance), and the 3:2 mirror returned
with it: 15.4 uA at tt, a 2.00 MHz crossover and 57.3, 58.3 and 50.4 deg as the smallest margins
at tt, ss and ff.

Runs: ``python -m phasering.benches.model --corner tt`` before and after the change (model
fitted to the schematic), and benches/chargepump.sp at tt, ss and ff (schematic).
