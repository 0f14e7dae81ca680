Stage: larger pull-up starving device slows the bias settling
=============================================================

With mismatch on the starving devices alone, the spacing bench gave 7.4 ps rms of step
deviation on the buffered phases over six seeds, most of it from Mpst (7.0 ps with Mpst alone).
Mpst is a 15 um by 0.5 um lvt pfet, and the lvt pfet has the kit's largest threshold mismatch
coefficient, so its sigma is about 4.0 mV. Mpst was made 21 um by 0.7 um, the same W/L at twice
the area, on top of the lvt pull-down turn-off devices (attempt 2 in the ring token notes).

The gate area of the nine Mpst devices is the load of vbp, which the V2I reference diode
drives. Doubling it stretched the settling of vbp after the ring starts from about 14 ns to about
20 ns (time constant from the mean of vbp over successive 3 ns windows, tt, band 1, vctrl 0.9 V,
no mismatch). In seed 3 the ring period still moved by 2.6% between 15 ns and 40 ns. The
spacing bench could not fit its steps in 18 of the 20 samples ("the steps still drift ... slower
than it can resolve", or a drift left beyond the fitted decay), and the two that fitted gave
25.98 ps (seed 16) and 10.70 ps (seed 18).

To see whether the larger device helps once settled, seeds 1 to 6 were run with 50 ns probes and
a 100 ns run fitted from 50 ns, for this stage and for the stage with the lvt turn-off devices
only. The mean error was 13.0 ps with the larger Mpst and 12.5 ps without it, with ring errors of
11.3 ps and 9.7 ps, so no gain was seen at six samples.

We kept Mpst at 15 um by 0.5 um. A better matched pull-up starving device needs a faster
reference on vbp (more current in the V2I diode, or a standard-threshold pfet pair, which has
about half the mismatch coefficient of the lvt pfet), and that lies in the V2I.

Ring bench check of this stage, band 0 at vctrl 1.2 V at ss: 942.2 MHz; band 7 at vctrl 0.5 V at
ff: 378.3 MHz.

Runs: ``.venv/bin/python -m phasering.benches.spacing --corner tt --seed N`` for seeds 1 to 20
on a scratch copy with the larger Mpst; the same bench with its probe, run and fit times
lengthened as above (scratch driver) for seeds 1 to 6 of both stages; the ring bench's sweep
deck at the two points; a 20 ns deck of the spacing bench without mismatch for vbp. All on the
schematic with estimated wire loads.

The redesign (ring token notes, Redesign) put the V2I's diodes at half of a stage's starving
device, so vbp and vbn settle in about 3 ns whatever the starving area, and made the starving pfet
a standard-threshold device of 33.6 um by 0.5 um.
