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

Runs: make jitter CORNER=ss N="5 6" at commit 0deea11 on the extracted ring; the breakdown from
the N = 5 V2I noise deck rerun with per-device contributions at 1 MHz.

Screening the candidates
------------------------

Each candidate was first run through the V2I noise deck of the estimate (bias and V2I from their
schematics, nine starving gates as load) at the three lock points of the estimate. The V2I term
was then integrated with the loop shaping of the commit 0deea11 estimate at the same point, which
holds while the loop does not move. With the schematics unchanged this gives back 15.07, 10.86
and 12.16 ps, and for the change that was made it gave the figures that make jitter printed
afterwards. The figures below are that term, in ps rms, from the A/f + B fit as the bench uses
it.

.. list-table::
   :header-rows: 1

   * - Candidate
     - ss, N = 5
     - ss, N = 6
     - ff, N = 8
     - Outcome
   * - as drawn
     - 15.07
     - 10.86
     - 12.16
     -
   * - RC on Mfix's gate: res_high_po 0.35 by 200 um (about 180 kOhm) from Mib's gate, 4 pF MIM
       to vss
     - 11.34
     - 9.02
     - 9.59
     - not drawable, slow start-up
   * - the same with 0.35 by 50 um and 1.8 pF (a pole near 2 MHz)
     - 11.93
     - 9.41
     - 10.03
     - not drawable
   * - RC on the gate of the bias block's ibias_v2i mirror (MP11): res_high_po 0.35 by 100 um,
       1.8 pF MIM to vdd
     - 14.61
     - 10.72
     - 11.84
     - too small to pursue
   * - Mib and Mfix at 4 um, W/L halved
     - 12.64
     - 9.40
     - 10.32
     - moves the fixed current over corners
   * - Mib at twice the reference current, two 2 um fingers (made)
     - 13.39
     - 9.89
     - 10.81
     - see below

The gate filter removes Mib and the bias block from the band above the crossover, but it leaves
Mfix, Mdn, Mcn and Mda, which then carry most of the noise (at 1 MHz, 33, 28 and 21 % of vbn's
power with the 200 um filter). It cannot be drawn. The V2I is the drive half in the lower row's
free slot and takes 32.86 of that slot's 37.63 um, while a useful filter needs a resistor of
50 to 200 um of res_high_po and a 30 to 45 um MIM plate. It also slows start-up. With 1.8 pF
behind 0.35 by 100 um of res_high_po, vbn and vbp settle within 2 mV 1.61 to 1.63 us after
enable at ss and 0.88 to 0.93 us at ff, against 0.45 and 0.30 to 0.33 us without the filter
(bias and V2I from enable, nine starving gates as load, vctrl 0.9 V). The control logic's bias
step allows 1.12 us, so the filter would need a bypass during start-up, and neither the bias
block nor the ring has a signal that lasts that long.

Filtering the bias block's mirror gate instead removes only the bias block, whose share turned
out smaller than Mib's. With Mib and Mfix at 4 um the fixed current fell by 3.1, 4.3 and 4.6 %
at ss, ss_cold and ff_rc_high, because Mfix's drain then gains less from channel-length
modulation. A wider Mfix would take back the 3 % but leave about 1.5 % of spread between
corners, on which the drift row depends, and the V2I then measures about 36.9 um, which was not
checked against the nwell spacing to the next tile. It is the next candidate. Narrower diodes at
4 um (0.5 and 0.75 um for Mib) left the bias mirror 0.15 and 0.33 V at ss, and their lower noise
came from a smaller current.

Made: Mib at twice the reference current
----------------------------------------

Mib's own noise and the reference's are copied into Mfix at the mirror ratio. The bias block now
gives ibias_v2i eight units of its string current instead of four (about 21 uA), and Mib takes
it in two fingers of the old 2 by 2 um diode. Every finger runs at the old current density, so
Mfix's gate and the fixed current stay where they were, and the ratio falls from 2.9 to 1.44. The
fixed current moved by -0.8 to +0.9 % over ss, ss_cold, ff_rc_high, ff, tt and ff_hot at vctrl
0.6 V. A third finger would have brought the V2I term to 12.71, 9.51 and 10.27 ps, but the V2I
was then 37.44 um wide and broke the nwell spacing to the next tile. The extra current is about
10 uA from vdd. The receiver diodes that stand for the V2I in the benches' bias decks are now
that two-finger diode. The model bench's bias settling does not include the V2I, so its start-up
was run apart as above: vbn and vbp settle in 453 and 459 ns at ss and 303 and 327 ns at ff,
against 451, 455, 303 and 329 ns before.

.. list-table::
   :header-rows: 1

   * - Figure (extracted ring)
     - Before
     - After
   * - jitter estimate, ss, N = 5: V2I and bias, total (ps)
     - 15.07, 15.55
     - 13.39, 13.92
   * - jitter estimate, ss, N = 6: V2I and bias, total (ps)
     - 10.86, 11.33
     - 9.89, 10.40
   * - jitter estimate, ff, N = 8: V2I and bias, total (ps)
     - 12.16, 12.50
     - 10.81, 11.20
   * - model bench at ff: phase margin (deg), crossover (MHz), cold lock, relock (us)
     - 56.70, 1.960, 5.795, 1.379
     - 56.71, 1.960, 5.795, 1.379
   * - model bench at ff: lor flag (reference periods), runts, lanes parked
     - 11.93, 0, 4
     - 11.93, 0, 4
   * - model bench at ff: bias settling (ns)
     - 571
     - 547
   * - ring bench at ff: f_min, f_max (MHz), overlap (%), token decay, low-band decay (ns)
     - 314.27, 934.16, 84.02, 1.117, 1.860
     - 314.26, 934.16, 84.02, 1.117, 1.860
   * - ring bench at ss: f_min, f_max (MHz), overlap (%), low-band token decay (ns)
     - 220.29, 614.69, 75.68, 1.627
     - 220.30, 614.69, 75.68, 1.628
   * - ring-alone bench: spacing_drawn at ff, step error at tt and ss (ps)
     - 0.306, 0.291, 0.465
     - 0.305, 0.291, 0.465
   * - ring-alone bench: band 0 at 1.2 V at tt, ss and ff (MHz)
     - 744.80, 614.58, 933.65
     - 744.80, 614.58, 932.77
   * - drift bench at ss: drift margin (%)
     - -29.19
     - -29.19 (every case as before)

The row stays missed. The V2I and bias still take 3.3 to 4.5 times their budget, and most of
what is left sits in Mdn, Mcn, Mfix and Mda. A larger vbn and vbp diode pair at the same mirror
ratio to the starving devices, or the gate filter with a start-up bypass, needs more room than
the V2I's slot in the drawn ring has.

Runs, on the drawn ring's extraction at commit 7cd1696 unless marked: make jitter CORNER=ss
N="5 6" and make jitter CORNER=ff N=8; signoff sim signoff/pll.toml model --corner ff; signoff
sim signoff/pll.toml ring --corner ff and --corner ss; signoff sim signoff/pll.toml drift
--corner ss; signoff run signoff/ring.toml -j 2, whose DRC, LVS and extraction pass. The before
figures are those of the jitter notes (commit 0deea11), of the clean-clone CI run of commit
33a8a85, and for spacing_drawn at ff of signoff run signoff/ring.toml -j 2 at commit b0238b7.
The screening runs and the start-up transients were run by hand on scratch variants of the bias
and V2I schematics of commit 1d13e47. Not rerun: the loop, inlock, lanes, spacing and spur benches at ff, the
drift bench at ff, and every bench of pll.toml at tt.
