Jitter estimate
===============

The jitter row holds the integrated jitter of the output from 10 kHz to 50 MHz at ss to 10 ps
rms (stretch 7 ps). ngspice has no periodic noise analysis and its devices are silent in
transient, so every jitter and phase noise figure in this project is an ESTIMATE from simulated
sensitivities and device noise. The model bench (``phasering.benches.model``) makes it at ss, at
the lock point of each N, with the loop transfer of the model it fits in the same run. The
mathematics is in ``phasering.model.noise`` and the runs in ``phasering.benches.noiseruns``.

Sources
-------

Each source is read from its own block, referred to a point of the loop and shaped there by the
loop transfer of the fitted model, L(s) of the loop model notes at the lock point's Icp, Kvco and
N. The sources are independent and add in power.

.. list-table::
   :header-rows: 1

   * - Source
     - Read from
     - Enters the output as
   * - ring (stage devices)
     - ISF run of the ring and .noise of stage 0 at 24 instants of one cycle
     - timing rate through 1 / (1 + L)
   * - token offset
     - the same ISF run, from the rising edges of p0 after each kick
     - first-order restoring with its own time constant (see below)
   * - V2I and bias
     - .noise of the bias and V2I driving the starving gates of nine stages, vctrl as the input
     - Kvco / s, then 1 / (1 + L)
   * - pump
     - .noise of the bias and pump with up and dn both on, the output held at the lock point
     - scaled by the reset pulse over the reference period, 2 pi / Icp, then N L / (1 + L)
   * - filter resistor
     - 4kTR through R and C1 with C2 across, at the corner's temperature
     - Kvco / s, then 1 / (1 + L)
   * - reference
     - assumed: -150 dBc/Hz floor at 100 MHz, flicker corner 10 kHz
     - N L / (1 + L)

Every noise density is fitted to A/f + B over 10 kHz to 50 MHz, which keeps flicker and thermal
noise apart, and the bench prints the worst relative misfit. The V2I's noise is referred to vctrl
twice, from vbn and from vbp, and the larger of the two is taken at each frequency.

Ring sensitivity
----------------

One transient of the ring with its V2I and bias and the nine buffers as load, as the ring-alone
bench builds it, runs from reset, and from 22 ns on 20 triangular current kicks of 2.7 fC
and 20 ps go into p0. The kicks come 3.618 periods apart (three periods and the golden fraction),
so their phases spread evenly over the cycle. Each kick's lasting shift is found against the
same ring unkicked: every edge of both polarities of all nine phases is taken as its train's
offset for its parity (the two tokens that share a train), plus its count times the period, plus
the shifts of the kicks before it, and the shifts come out of one linear least-squares fit.
Edges less than two periods after a kick are left out, because the kicked token's own offset is
still settling there. The ISF is the lasting shift over the kick's charge, against the kick's
phase from the last rising edge of p0.

A kick moves the token in flight. A share of that move stays with all four tokens (the lasting
shift, the common mode that sets the phase noise), and the rest is an offset of the kicked token
against the others, which only the Charlie action restores. The first three rising edges of p0
after each kick, less the lasting shift, are fitted to d exp(-m T / tau) with one tau for all
kicks, once with the sign alternating from edge to edge (the two rising tokens of the phase set
apart) and once with one sign, and the better fit is kept. On the extracted ring the offset moves
both rising edges of p0 the same way and settles within a period (tau 0.55 to 1.13 ns), so it
enters as a VCO-side source of its own with that restoring time. Where it alternates, the
output's rising edges come in turn from the two rising tokens, so it appears about f0/2 and, at
even N, through the one token that fb counts. The ring bench's token decay (1.117 ns at ff near
800 MHz, 1.627 ns at ss near 500 MHz) follows the alternating offset of the two rising tokens,
which three edges a kick cannot separate from the faster one-sign answer. Taken alternating at
the ring bench's decay time instead, with the same kicks, the token offset's share falls from
0.12, 0.06 and 0.28 ps to 0.04, 0.04 and 0.16 ps at the three points below, and no total moves
by 0.01 ps.

The stage's noise is read at 24 instants of the last cycle before the first kick. Stage 0 is
held there with its forward input (p7), reverse input (p2) and output (p0) at their levels in
the run, vbp and vbn held at the V2I's levels, and the noise current into its output is read
through a 0 V source as a short-circuit current (a current-controlled source turns it into a
voltage for .noise; it is a measurement element, not part of the IP). The stage comes from its
schematic, since the extraction is flat. White noise enters through the rms of ISF times noise,
and flicker through the cycle mean of ISF times the flicker amplitude. The mean is taken apart
over the instants where the ISF is positive (the falling edge, pull-down devices) and negative
(the rising edge, pull-up devices), and the two add in power, because those devices are
independent and a single signed mean would let them cancel. The nine stages are uncorrelated and
add in power.

Convergence
-----------

The kick must keep the ring linear, which puts it near 1% of a phase node's charge, below
ngspice's default chgtol of 10 fC. Four runs of the same 20 kicks (band 0, vctrl 1.1 V at ss,
598 MHz, 200 steps a cycle, extracted ring, kicks from 12 ns and the first four left out) set the
kick and the tolerances:

.. list-table::
   :header-rows: 1

   * - Kick
     - chgtol
     - Time (s)
     - ISF against 2.7 fC at chgtol 1e-16, rms (share of rms)
     - Largest difference (share of peak)
   * - 2.7 fC
     - 1e-16
     - 216
     - reference
     -
   * - 2.7 fC
     - default (10 fC)
     - 189
     - 0.016
     - 0.015
   * - 1.35 fC
     - 1e-16
     - 224
     - 0.044
     - 0.048
   * - 1.35 fC
     - default (10 fC)
     - 182
     - 0.042
     - 0.055

The two kick sizes give the same ISF within about 4.4% rms, and the default chgtol moves it by
about 1.6%, so the bench runs 2.7 fC at the default chgtol. The residual of the lasting-shift fit
grows with the kick (103 fs at 2.7 fC and 53 fs at 1.35 fC, two periods left out), so it comes
from the ring's slower answer to the kick rather than from the solver. Leaving out two periods
rather than one moved the ISF by about 2% of its peak.

The step was checked on the bench's own ISF run at ss, N = 6 (band 0, 1.108 V): the same deck at
400 steps a cycle (313 s against 159 s) moves single kicks by up to 8% of the peak, but the ISF's
rms by 0.3% and the ring's white and flicker rates by 0.4 and 0.7%, so the bench keeps 200 steps
a cycle, the tool notes' least for jitter.

Figures
-------

The estimate by hand on the extracted ring, at the reachable lock points (make jitter at commit
0deea11). Every figure is an estimate in ps rms over 10 kHz to 50 MHz unless marked.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, N = 5
     - ss, N = 6
     - ff, N = 8
   * - band, lock point
     - 1, 0.891 V
     - 0, 1.108 V
     - 0, 0.947 V
   * - ring in the ISF run (MHz)
     - 498.8
     - 599.7
     - 800.5
   * - crossover (MHz, model)
     - 1.42
     - 0.76
     - 1.96
   * - ISF rms (ps/fC), lasting-shift fit residual (fs)
     - 0.446, 303
     - 0.260, 170
     - 0.211, 21
   * - token offset restoring time (ns), of one sign
     - 1.13
     - 0.73
     - 0.55
   * - ring (stage devices)
     - 3.38
     - 2.94
     - 2.52
   * - token offset
     - 0.12
     - 0.06
     - 0.28
   * - V2I and bias
     - 15.07
     - 10.86
     - 12.16
   * - pump
     - 1.06
     - 0.82
     - 0.83
   * - filter resistor
     - 1.45
     - 1.02
     - 1.11
   * - reference (assumed)
     - 0.12
     - 0.09
     - 0.15
   * - total
     - 15.55
     - 11.33
     - 12.50
   * - free-running ring at 1 MHz, own devices (dBc/Hz)
     - -103.9
     - -106.9
     - -100.3

The ring's own devices stay inside their budget (6.4 ps, and -95 dBc/Hz at 1 MHz at ss), but the
V2I and bias take 10.9 to 15.1 ps against their 3 ps, so the row would be missed at every point
that can be estimated (note on the V2I and bias noise). With the V2I's ibias diode at twice the
reference current (commit 7cd1696) they take 13.39, 9.89 and 10.81 ps at the three points, and the
totals fall to 13.92, 10.40 and 11.20 ps, with every other source within 0.03 ps of the table. N = 7 and 8 have no lock point at ss,
since band 0 reaches only 614.7 MHz there. At N = 6 the lock point sits near the top of band 0,
where Kvco/f is 0.31 per V and the crossover falls to 0.76 MHz. doc/plots/phase_noise.png shows
the estimate by source at ss, N = 5, drawn by ``python -m phasering.plots phase_noise
--noise-table build/model/ss/phase_noise_n5.csv`` from that run.

In CI the model bench at ss stops before its fit, because no band reaches 800 MHz for the step,
so it prints no jitter_ps today and the estimate costs nothing there (``signoff sim
signoff/pll.toml model --corner ss`` at commit b8d05a3 stopped at the step as before, and at ff,
where the estimate does not run, it printed the same figures as the clean-clone CI run). It prints jitter_ps only
where every N = 5 to 8 has a lock point, since a worst over fewer points would claim the points
not reached. Once it runs, each lock point costs one ISF run (135 to 202 s by hand) and three
noise decks (about 2 s).

Cross-check
-----------

The ring's estimate was checked once against a transient with noise in it, at ss, N = 6 (band 0,
vctrl 1.10835 V, the point of the bench's ISF run). Two rings run on the same time steps, one of
them with a seeded gaussian current (trrandom, 20 ps samples) into each of its nine phase nodes.
The current's density is the stage's white short-circuit noise from .noise averaged over the
cycle (6.74e-23 A^2/Hz), raised ten times in power so that the walk of the noisy ring's edges
against the quiet ring's (about 1 ps a period) stands well above the solver's error. Through the
ISF of the bench's run that noise predicts a timing rate of 3.891e-16 /Hz, nine times the cycle
mean of ISF squared times the density. The transient gives the rate from the mean square of the
walk over 2 to 10 periods, which grows as rate k T / 2, read on every phase and averaged. Each
run holds only 77 periods after the rings settle, so four seeds were run:

.. list-table::
   :header-rows: 1

   * - Seed
     - Transient rate (1/Hz)
     - Transient over the ISF's prediction
   * - 1
     - 2.262e-16
     - 0.581
   * - 2
     - 4.707e-16
     - 1.210
   * - 3
     - 2.287e-16
     - 0.588
   * - 4
     - 3.590e-16
     - 0.923
   * - mean
     - 3.212e-16
     - 0.825, standard error 0.131

The transient agrees with the estimate within about 1.3 standard errors, 0.91 in jitter, so no
factor of two or lost term stands between the ISF and the phase noise it predicts. The check
covers the white part only, with stationary noise, and its rings carry the phase bus and clock
loads beyond the buffers as in the token-decay runs, which the ISF run does not. Each seed took
930 to 968 s. The seeds ran as ``python -m phasering.benches.noisecheck --corner ss --band 0
--vctrl 1.10835 --isf build/model/ss/jitter_n6`` with seeds 1 to 4 (the deck of commit 647a845),
and the table comes from ``--seeds 1 2 3 4 --reread`` at commit 5231d6d.

Runs and what was not run
-------------------------

Every run below is on the drawn ring's extraction (``make extract``), with the bias, buffers,
stage and V2I of the noise decks from their schematics.

.. list-table::
   :header-rows: 1

   * - Figures
     - Run
     - Commit
   * - convergence (kick size and chgtol)
     - ``noiseruns.isf_deck("ss", 0, 1.1, 1 / 600e6, 20, charge, chgtol)`` run by ``spice.run``, charge 2.7 and 1.35 fC, chgtol default and 1e-16
     - 7b93b28 (kicks from 12 ns)
   * - estimate at ss, N = 5 and 6
     - ``make jitter CORNER=ss N="5 6"`` (916 s)
     - 0deea11
   * - estimate at ff, N = 8
     - ``make jitter CORNER=ff N=8`` (951 s)
     - 0deea11
   * - estimate after the V2I change, ss, N = 5 and 6, and ff, N = 8
     - ``make jitter CORNER=ss N="5 6"`` (856 s) and ``make jitter CORNER=ff N=8`` (970 s)
     - 7cd1696
   * - step convergence
     - the ss, N = 6 ISF deck of that run with both tran steps halved, run by ngspice
     - 0deea11
   * - V2I and bias breakdown
     - the ss, N = 5 V2I noise deck of that run at 1 MHz, with the per-device contributions printed
     - 0deea11
   * - free-running ring at ss, band 0, vmid
     - ``make ring CORNER=ss BAND=0``: -104.09 dBc/Hz at 1 MHz (phase_noise_estimate_dbc, 532.6 MHz), -91.0 dBc/Hz with the V2I and bias
     - e78fa8b
   * - cross-check
     - ``python -m phasering.benches.noisecheck --corner ss --band 0 --vctrl 1.10835 --isf build/model/ss/jitter_n6``, four seeds, then ``--seeds 1 2 3 4 --reread``
     - 5231d6d (the runs' deck at 647a845)

Not run: the estimate at tt and on the schematic ring, ss at N = 7 and 8 (no lock point), ff at
N = 5 to 7, both ends of every band (jitter-sweeps), and a clean-clone CI run with the estimate in
(at ss the model bench stops before it). The buffers' and selectors' noise is left out of the
estimate, and the cross-check covers the white part of the ring's noise only, not its flicker or
the token offset.
