Jitter: the V2I and bias noise over budget
==========================================

The jitter budget gives the V2I and bias 3 ps of the 10 ps at ss. The first estimate on the
extracted ring gives them 15.07 ps at N = 5 (band 1, 500 MHz) and 10.86 ps at N = 6 (band 0,
600 MHz), and a total of 15.55 and 11.33 ps rms, so the row would be missed where it can be
estimated. The ring's own devices take 3.38 and 2.94 ps and the free-running ring is at -103.9
and -106.9 dBc/Hz at 1 MHz, inside its budget.

Referred to vctrl, the V2I and bias give about 100 nV/sqrt(Hz) of white noise and a flicker
part about equal to it at 1 MHz. The control share is degenerated (its Gm is near 0.2 mS), so
every current noise after it is referred to vctrl at a high level, and the fixed share carries
the bias block's ibias_v2i straight into the starving current at 2.9 times. The contributions to
vbn at 1 MHz, ss, vctrl 0.891 V are, in power: the V2I's ibias diode Mib 28 %, the vbn diode Mdn
11 %, Mfix 9.5 %, the mirror diode Mda 7.4 %, and the bias block's devices most of the rest. The
loop holds this noise only below its crossover (0.8 to 1.8 MHz at ss), and above it Kvco turns it
straight into phase.

Fix, not made yet: filter the fixed share's gate (a res_high_po in series from Mib to Mfix and a
MIM capacitor to vss, a pole of about 20 kHz, well inside the loop bandwidth), which removes the
bias block, Mib and most of Mfix from the band above the crossover, and raise the control
share's Gm at the same Kvco/f. Both move the V2I, so the drift, Kvco/f and start-up rows must be
rerun with it.

Runs: make jitter CORNER=ss N="5 6" at commit 0deea11 on the extracted ring; the breakdown from
the N = 5 V2I noise deck rerun with per-device contributions at 1 MHz.
