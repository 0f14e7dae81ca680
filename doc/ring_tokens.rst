Ring tokens and phase spacing
=============================

The ring holds four tokens and five bubbles. Reset loads 1,0,0,1,1,0,0,1,1 on stages 0 to 8,
which places the tokens in stages 1, 3, 5 and 7 and leaves them spread round the ring. Stages 1,
2, 5 and 6 start at 0 (set tied to vss) and the others start at 1 (rst tied to vss).

Tokens alternate rising and falling, so the rising edges of one output come alternately from two
rising tokens. The loop holds only one of them, and the offset of the other is restored by the
Charlie coupling of the stages alone.

Redesign
--------

The first-cut ring met every band row but missed the spacing row (21.7 ps worst of 20 samples
against 12 ps), reached only 885 MHz in band 0 at ss against the 1000 MHz kept for layout, and
its V2I took 15 to 26 ns to settle. Speed, settling and matching were solved together in one
redesign of the stage, the V2I and the buffer, paid for in ring current:

- The starving pfet and the V2I's vbp diode are standard-threshold devices, which have about half
  the mismatch coefficient of the lvt pfet. The pfet is 33.6 um by 0.5 um (W/L 67). A wider pfet
  paired the rising tokens at ff at low current (failure note on token pairing).
- The starving nfet is 43.2 um by 1 um, long for overdrive, so its current matches to about 0.3%.
- The V2I's diodes are half of a stage's starving device and its front end carries 4.8 times the
  first cut's current, so vbn and vbp follow a start or a vctrl step in about 3 ns. The model
  bench measures a ring lag of 2.7 ns at tt, 3.4 ns at ss and 2.0 ns at ff (7.4, 10.0 and 4.3 ns
  before).
- Every other driver device and the band load are 2.4 times the first cut, which divides each
  threshold's share of the spacing error by 2.4 at the same speed. The set and reset break
  devices in the enable gates are three times their stack, which gave back 6% of speed, and the
  output switches have two fingers that share the drain on c.
- The reverse inverter and the xn pull-up devices, whose thresholds on the slow input ramps set
  most of the remaining error, are 0.2 um long for area at the same drive ratio.
- The buffer's input nfet, which alone makes the rising edge that the row reads, is 4.4 um by
  0.3 um, four times the first cut's area at 0.6 times the threshold spread per area. Its pfet is
  smaller, to keep the ring load down, and its second stage is 2.5 times wider.
- The wire estimate follows the larger tile (20 um pitch, 11 fF of routing and 7.7 fF of MIM
  bottom plate on every stage output), and it now sits one level above the ring.

Each candidate was judged by a deterministic offset run on one device of stage 0 at a time, by
20 mismatch samples of the spacing bench, by the band ends at ss and ff, and by runs of 40 to
80 ns at low current that show whether the two rising tokens of a phase stay even. The one-stage
runs showed that moving the operating point off the Charlie valley cuts the error as the linear
model says, and what it costs: a reverse inverter of 0.3 um instead of 0.15 um took the predicted
variance from 44 to 27 ps^2 but slowed band 0 at ss by 21%, and a ring of twice the first cut's
size with it kept oscillating between spacing patterns at tt. The 0.2 um length is the compromise. The stage bench measures a
forward weight of 0.76 and a Dff/Drr of 0.68 at tt, band 0, 0.85 V, at its joint point with ideal
100 ps input edges.

The spacing bench by hand (``.venv/bin/python -m phasering.benches.spacing --corner tt --seed N``,
seeds 1 to 20, netlists of commit 825ad1c, schematic with estimated wire loads) gives a worst of
11.02 ps (seed 5), a mean of 6.90 ps and a standard deviation of 1.89 ps on the buffered phases,
and 7.89 ps worst and 5.07 ps mean on the stage outputs. Without mismatch the error is 0.025 ps.
This is attempt 4 in the table below.

Mismatch by device group
~~~~~~~~~~~~~~~~~~~~~~~~

``make sensitivity CORNER=tt`` runs the spacing deck at the spacing bench's operating point (band
2, vctrl 0.874 V, 800 MHz) in two ways. Each transistor of stage 0 and buffer 0 in turn gets two
sigma of the kit's threshold mismatch as a source in series with its gate, and the ring's nine-fold
symmetry turns the change of the nine steps into that device's share of the step variance in all
nine stages (the linear column). Each device group in turn keeps the kit's mismatch while every
other device of the deck is matched (mult=1e12, which the kit's models use only in their mismatch
term), over seeds 1 to 6; the group's share is the mean square of the 18 settled step deviations
of both rising tokens. The figures are the variance of one phase step on the buffered phases,
from the run of that command on the netlists of commit ac2859d (schematic with estimated wire
loads, six samples, so the sample figures carry about 60% of statistical spread).

.. list-table::
   :header-rows: 1

   * - Group
     - Samples (ps^2)
     - Linear (ps^2)
     - Largest device (linear, ps^2)
   * - starving devices
     - 7.66
     - 4.04
     - Mpst 2.85
   * - reverse inverter
     - 3.48
     - 6.68
     - Mrp 4.11
   * - buffer input
     - 2.59
     - 1.94
     - N1 1.82
   * - enable gates
     - 1.37
     - 2.54
     - Mdp3 1.83
   * - output switches
     - 0.70
     - 0.95
     - Mpsw 0.52
   * - buffer driver
     - 0.34
     - 0.48
     - P2 0.48
   * - band switches and MIM
     - 0.10
     - 0.02
     -
   * - keeper, set and reset
     - 0.03
     - 0.06
     -
   * - every device
     - 19.75
     - 16.70
     -

Every device gives a step rms of 4.4 ps from the samples and 4.1 ps from the linear sum, against
the 4.4 ps that the 12 ps row needs at 2.7 times the rms over 20 samples. The 20-sample run of the
spacing bench came out at 11.02 ps worst, 2.5 times the step rms of the samples above. The starving
devices and the reverse inverter are the next levers; both cost bias settling or speed at ss
(failure note on token pairing, and the reverse inverter length above).

Charlie model
-------------

The ring bench prints the period that the Charlie model predicts beside every period it measures.
The model is Charlie(R) of "Asynchronous Ring Oscillators: from Theory to Practice" (chapter 3,
section 3.4, equation 3-16) with NT = 4 and NB = 5, and the period is four times Charlie(R)
(equation 3-12). Its code reproduces the model column of Table 3-2 of that work within 0.05 %.

The bench measures Dff, Drr and Dcharlie at each sweep point in the same run, on one stage as it
sits in the ring:

- The stage's forward and reverse inputs come from two stages of its own kind, whose own inputs
  are 100 ps ramps. The output and both inputs each carry a ring neighbour's input, the ring wire
  estimate and a phase buffer with its bus load. The V2I carries nine stages, four of them idle.
- Input edges are one ring period apart (1 ns at least). Dff and Drr are the static delays at
  vdd/2, with the other input settled a period before.
- Dcharlie is the height of the Charlie diagram above Dmean at s = smin. The joint edges are
  placed from the static run and land a few ps off smin (up to about 12 ps at tt), because a driving stage's edge
  depends on what its load does when both inputs move. Equation 3-6 takes the miss out.
- Each figure is the mean of a rising and a falling output edge.

The two decks of one transient a point add 123 s at tt, 122 s at ss and 129 s at ff to the ring
bench's 24 sweep points (runs on a shared machine), and about 16 s to ``make ring`` for one band.
No row reads the Charlie-model error, so the ring bench that signoff runs leaves these decks out
and ``make ring`` runs them (every band, or the one that BAND names).

With ideal 100 ps input edges on a lighter load (the stage bench's own deck), the model gives
702 ps at tt, band 0, 0.85 V, 27 % short of the ring's 967 ps, because the slow ring edges
lengthen every delay. ``make stage`` prints both forms at band 0, 0.85 V, with input edges 2 ns
apart:

.. list-table::
   :header-rows: 1

   * - Corner
     - Dff (ps)
     - Drr (ps)
     - Dcharlie (ps)
     - Model period (ps)
     - Model period, ideal edges (ps)
   * - tt
     - 163.92
     - 243.84
     - 25.69
     - 935.7
     - 702.1
   * - ss
     - 193.84
     - 289.11
     - 29.08
     - 1104.2
     - 826.9
   * - ff
     - 130.10
     - 198.93
     - 20.73
     - 759.3
     - 589.0

The ring bench's error, model period against the ring's, in % at vctrl 0.5, 0.85 and 1.2 V, from
``.venv/bin/python -m phasering.benches.ring --corner X`` on commit 338a6ab (schematic with
estimated wire loads, no mismatch):

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 0
     - -6.11 / -3.83 / -1.02
     - -2.54 / -1.27 / -0.09
     - -8.89 / -6.14 / -2.04
   * - 1
     - -6.21 / -4.17 / -1.34
     - -2.52 / -1.45 / -0.31
     - -9.05 / -6.47 / -2.39
   * - 2
     - -6.41 / -4.17 / -1.32
     - -2.35 / -1.29 / -0.16
     - -9.22 / -6.55 / -2.40
   * - 3
     - -6.22 / -4.09 / -1.13
     - -1.90 / -0.86 / +0.19
     - -9.59 / -6.54 / -2.21
   * - 4
     - -6.08 / -3.89 / -0.80
     - -1.35 / -0.68 / +0.45
     - -9.88 / -6.54 / -2.08
   * - 5
     - -5.99 / -3.65 / -0.43
     - -1.06 / -0.19 / +0.86
     - -10.02 / -6.41 / -1.83
   * - 6
     - -5.58 / -3.38 / -0.04
     - -0.31 / +0.34 / +1.25
     - -10.10 / -6.30 / -1.49
   * - 7
     - -5.59 / -3.03 / +0.35
     - -0.02 / +0.78 / +1.65
     - -10.22 / -6.21 / -1.18

The printed figure charlie_error_pct is the error of largest magnitude, -6.41 % at tt, -2.54 % at
ss and -10.22 % at ff. ``make ring`` on the same commit prints the band 0 rows above at every
corner. The model runs short of the ring at low current, most at ff, and comes within 2.4 % at
1.2 V. The bench's stages switch within a few hundred ps of each other, so they kick vbp and vbn
harder than the ring's evenly spread edges do, and the idle stages only partly offset that. A
study outside the product (the deck of commit 338a6ab by hand, with vbp and vbn held by ideal
sources at the ring's mean levels) took ff, band 7, 0.5 V from -10.2 % to -3.7 %. The product
keeps the V2I, because no ideal source may stand between the IP's blocks. No gate holds this
figure, because the specification sets no limit on it.

The sections that follow describe the first-cut ring, kept as the record of why it was
redesigned.

Start-up
--------

The ring bench writes all nine phases at each of its 40 sweep points (eight bands, vctrl 0.5,
0.6, 0.85, 1.1 and 1.2 V, 40 ns from rst) and fails unless every point shows nine distinct phases.
The smallest step over the sweep was 0.995 T/9 at tt, 1.000 T/9 at ss and 0.980 T/9 at ff, so the
ring started with four spread tokens in every band.

Token-offset decay
------------------

We measure the decay time of the token offset as follows:

- The band and vctrl nearest 800 MHz are taken from the sweep (the band whose interpolated vctrl
  lies nearest 0.85 V).
- The same is done near 500 MHz (row token_decay_low), with the kick after twelve periods.
- Two copies of the ring with their bias, buffers and loads run in one deck, so both are solved
  on the same time steps. A short run of one copy finds the phase 0 rising edge after 15 ns.
- A current pulse (10 ps ramps, 20 ps flat) is drawn from phase 0 of one copy during that
  edge. It was 40 uA on the first cut, which moved the edge by 4.6 to 5.4 ps, and is 100 uA on
  the redesigned ring, whose nodes carry 2.4 times the charge.
- On phase 0, each rising edge is compared with the mean of its two neighbours, which the other
  rising token made, in the kicked copy against the other. An exponential is fitted to this
  offset over 12 edges from the kicked one.

Results on the schematic with estimated wire loads, no mismatch, from
``.venv/bin/python -m phasering.benches.ring --corner X``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vctrl
     - Frequency (MHz)
     - Edge moved (ps)
     - token_decay_ns
     - Cycles
   * - tt
     - 0, 0.806 V
     - 813.4
     - 5.38
     - 0.971
     - 0.79
   * - ss
     - 0, 1.004 V
     - 819.3
     - 4.63
     - 0.915
     - 0.75
   * - ff
     - 2, 0.818 V
     - 807.6
     - 4.75
     - 1.080
     - 0.87

The offset falls by about three times from one edge to the next and sits within 0.2 ps by the
third, so the decay is at the resolution of one sample a cycle. The fit residual is 0.13 to
0.17 ps rms. The plan asks for a few hundred ns at most, and the first-cut stage gives about
1 ns at every corner. The Charlie action therefore needs no strengthening, and the stage was not
resized for it.

The same kick on the stage before the bottom-plate fix below gave 0.99 ns at tt (band 1,
0.87 V, 140 ns runs with the kick at 38.4 ns). The slow settling that had been read as this mode
came from the floating bottom plates of the open band capacitors, and is described in the
failure note on them.

Stage change and band plan
--------------------------

One change was made to the stage. A minimum pfet gated by each band bit ties the open bottom
plates to c (see the failure note on floating bottom plates). Without mismatch at tt, band 1,
vctrl 0.87 V, the ring's spacing error then fell to 0.14 ps by 17 ns and 0.01 ps by 36 ns, where
before it was 2.6 ps at 35 ns and 2.3 ps at 137 ns. The added junctions slow the ring by about 2%.

Band plan after the change, from the same ring bench runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - f_min_mhz
     - 308.34
     - 268.07
     - 384.43
     - at most 500
   * - f_max_mhz
     - 1111.13
     - 893.98
     - 1369.96
     - at least 800
   * - overlap_min_pct
     - 80.95
     - 76.98
     - 84.56
     - at least 25

Band 0 now reaches 894 MHz at ss, further below the 1000 MHz that the plan keeps as margin for
layout than the 918 MHz before.

Spacing under mismatch
----------------------

Bench spacing runs the ring, its nine buffers, the phase bus wires, a copy of the divider's
clock input on every phase and the input load of four parked lane selectors on every phase line.
It finds the band by a binary search at vctrl 0.85 V, as the control logic does, and vctrl by a
secant step from a second probe, each probe 18 ns long. The spacing run lasts 42 ns from rst
with a maximum step of 6.25 ps (200 steps a cycle at 800 MHz). From 15 ns on, the nine steps of
even and odd cycles are fitted with one shared exponential, and the settled steps give the
error. The fit fails if its residuals still trend by more than 0.3 ps, so a run that has not
settled cannot pass. ring_error_ps is taken on the stage outputs and error_ps on the buffered
phases.

Under signoff a sample takes its mismatch from the kit's tt_mm section and the seed in
SIGNOFF_SEED, which runs from 1 to 20 for the 20 samples. Run by hand, ``--seed N`` loads the
kit's tt section with its mismatch switch turned on and the seed N. The two sections differ only
in that switch, and signoff lists the bench's cells in the order that the hand run includes
them, so seed N by hand draws the same sample as sample N under signoff. A test of the bench
holds the hand path to the kit's tt_mm cards. Under signoff (the whole run of ``bash .ci/run``
on a clean clone of commit 7a5ea41) the 20 samples gave the same figures as the hand runs of
attempt 3 below: worst 21.69 ps (sample 13), mean 13.62 ps, 5 of 20 within 12 ps.

Attempts
~~~~~~~~

Each attempt ran seeds 1 to 20 at tt. The error figures are the worst, mean and standard
deviation over the samples whose fit succeeded. f_max is band 0 at vctrl 1.2 V at ss and f_min
is band 7 at vctrl 0.5 V at ff.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Fitted
     - error_ps worst, mean, sigma
     - ring_error_ps worst, mean, sigma
     - f_max ss (MHz)
     - f_min ff (MHz)
   * - 0
     - none
     - 14 of 20
     - 29.36, 18.21, 6.55
     - 28.33, 15.97, 6.79
     - 894.0
     - 384.4
   * - 1
     - Mdn1, Mdn2 lvt nfets, 0.5 um by 0.15 um
     - 19 of 20
     - 24.41, 14.92, 6.62
     - 22.55, 11.22, 4.96
     - 912.5
     - 375.0
   * - 2
     - 1, and Mpst 21 um by 0.7 um
     - 2 of 20
     - 25.98 and 10.70
     - 12.29 and 9.20
     - 942.2
     - 378.3
   * - 3
     - 1, and buffer N1 2.2 um, P1 5.8 um, both 0.15 um long
     - 20 of 20
     - 21.69, 13.62, 5.15
     - 21.45, 10.85, 4.43
     - 882.2
     - 362.9
   * - 4
     - the redesign above
     - 20 of 20
     - 11.02, 6.90, 1.89
     - 7.89, 5.07, 1.33
     - 1008.3
     - 424.0

The error figures come from ``.venv/bin/python -m phasering.benches.spacing --corner tt --seed N``
on the schematic with estimated wire loads, with each attempt's netlist. The frequencies come
from the ring bench's sweep deck run at those two points alone (a scratch driver). At attempt 0
they equal the ring bench's f_max and f_min. Attempt 4's come from the ring bench itself, run by hand at ss and ff on
the redesigned netlists with 24 ns points.

At attempt 0, 11 of the 14 fitted samples are over the specification's 12 ps, and the other six
failed the settling check of the fit. Runs with mismatch on one group of devices at a time showed that the
xn pull-down devices of the stage set most of the spread, then the pull-up starving device and
the buffer input pair (see the failure note on the late pull-down turn-off). Attempt 1 makes the
xn pull-down devices lvt. It is also about 2% faster in band 0.

Attempt 2 doubles the area of the pull-up starving device. Its gate area loads vbp, the bias
then settles too slowly for the 42 ns run, and 18 samples failed the fit. Longer runs of six
seeds showed no gain over attempt 1, so it was dropped (see the failure note on the starving
device area).

Attempt 3 keeps the buffer input gate area and halves its length, which cuts the buffer's share
of the spread by about 40% and costs about 3% of band 0 speed at ss. Attempt 3 is the netlist in
the project. Its worst sample is 21.7 ps, so the row stays open, and the ring alone reaches
21.5 ps against the 6.9 ps that the plan gives it. The note on the spacing mismatch budget gives
the area that 12 ps would need and why the stage and buffer cannot carry it.

The ring bench on attempt 3 (``.venv/bin/python -m phasering.benches.ring --corner X``, schematic
with estimated wire loads, run with its ngspice time limits raised to 90 minutes because the
shared machine ran the sweep over the bench's 25 minutes) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - f_min_mhz
     - 304.34
     - 264.86
     - 362.85
     - at most 500
   * - f_max_mhz
     - 1081.48
     - 882.18
     - 1319.72
     - at least 800
   * - overlap_min_pct
     - 81.73
     - 77.51
     - 85.33
     - at least 25
   * - token_decay_ns
     - 1.056
     - 0.979
     - 1.160
     - at most 100

Band 0 at ss is now 882 MHz, 12 MHz below the band plan above and further from the 1000 MHz kept
for layout. In the spacing deck without mismatch at tt (about 794 MHz), the buffered phases have
a duty cycle of 0.49, where it was 0.52, and the ring, bias, buffers and their loads draw
4.01 mW, where they drew 4.09 mW. Without mismatch the spacing bench gives 0.020 ps at attempt 3.
The lanes, loop and inlock benches ran on the new buffer in the signoff runs that the results
notes name; the whole transistor deck (make loop) has not been run with it.

A sample takes 138 to 165 s of wall time under signoff with eight runs sharing eight cores (four
probes of about 16 s and the spacing run of about 90 s), over the minute that the plan allows it.
