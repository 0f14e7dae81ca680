Loop model
==========

The loop model is a sampled model of the PLL that steps from one detector, pump or divider event
to the next. Every figure in it is measured by the model bench (``phasering.benches.model``) at
the corner it runs, on the schematic with estimated wire loads, and written to ``fit.json`` in
the bench's run folder. The control logic's cocotb benches use the same model as their plant,
and the settling run and inlock benches compare its step response with the transistors.

Equations
---------

The detector sets up on a reference edge and dn on an fb edge, each after the measured detector
delay, and clears both one reset pulse after the second has set. While up or dn is high the pump
drives its measured current at the present vctrl into the filter. Between events the current is
constant, so the filter follows its exact solution: the charge on C1 and C2 grows with the pump
current, and the voltage across R relaxes with the time constant R C1 C2 / (C1 + C2).

The ring runs at f(v) of its band, a shape-preserving cubic through the measured points, and v
follows vctrl through a first-order lag of the measured ring time constant. The divider launches
fb on every Nth rising ring edge and fb rises one divider delay later. The divider samples up and
dn on short delayed copies of fb and ref, so lockwin is set for a cycle whose phase error lies
within the lock window, 115 ps each side, the divider's outer edges at tt. The window is one constant in the plant
(LOCK_WINDOW_S), which must follow the divider's designed edge. lockwin changes one and a half
ring periods after the launch, as before. Hold parks both currents. A preset code pulls vctrl to its level
with the measured settling time (read as an exponential that settles 0.55 V into 10 mV), and C1
follows through R. Before the measured bias settling time the pump and the preset do nothing.

The margins come from the linearised open-loop gain, written out term by term and handed to
python-control:

    L(s) = Icp / (2 pi) x Z(s) x 2 pi Kvco / (s (1 + s tau_ring)) x 1 / N x exp(-s t_d)

with Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))). Icp is the mean of the up
and down currents at the lock point and Kvco the slope of the band's curve there. The delay t_d
is half a reference period for the sample and hold, plus the detector and divider delays, and it
enters as a sixth-order Pade approximant. The crossover and phase margin are python-control's
stability margins, and the bandwidth is the -3 dB frequency of L / (1 + L).

What the bench measures
-----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - f(vctrl) of every band at 0.5, 0.675, 0.85, 1.025 and 1.2 V
     - ring with buffers and phase bus from reset, 24 ns, the last two periods
   * - ring lag and divider delay
     - ring and divider at N = 8 in the band picked for 800 MHz, vctrl stepped by 60 mV at 24 ns
   * - up and down pump currents
     - bias and pump, output held by a source swept from 0.05 V to 0.05 V below vdd
   * - R, C1 and C2
     - small-signal sweep of the filter with its wire at vmid, 1 kHz to 1 GHz, fitted
   * - detector delay and reset pulse
     - detector driving the pump, reference 2 ns ahead of fb
   * - preset settling
     - bias, pump and filter, vctrl and C1 0.55 V below and above vmid, preset to vmid
   * - bias settling and levels
     - bias enabled through 100 Ohm with every output loaded, and its operating point

Frequencies are taken over two periods, which cancels the alternation of the two rising tokens.
Each point runs 16 ns from reset. The ring's starving references settle in about 3 ns and its
frequency is within 0.1% of its final value by 12 ns.

The phase margin row takes the smallest margin over N = 5 to 8 and every band that holds
N x 100 MHz inside 0.5 to 1.2 V, at its lock point and at both ends of that range. The crossover
and bandwidth rows are read at N = 8 and 800 MHz in the band that the band search picks (the
nearest at vmid). The bench then runs the control logic's cold-start and loss-of-reference cases
on the same fit and prints their figures.

Lock times
----------

The project has one lock definition: the phase error within 50 ps and changing by less than 5 ps
a cycle, held for 20 consecutive reference cycles. The lock flag comes from the control logic
counting lockwin, and it can rise while the phase error is still outside the definition, so a
time to lock is the later of two times:

- the lock flag (cold_lock_flag_us, relock_flag_us)
- the phase error entering the lock definition for good (cold_lock_phase_us, relock_phase_us)

The second time is found at the flag on a copy of the plant, which runs on with the controls held
and the reference on its grid until the definition has held 20 cycles. The entry is the first of
the cycles that then hold it to the end, counted from the enable for a cold start and from the
reference's return for a relock. Each figure is the worst over the cases, and cold_lock_us and
relock_us are the later of the two worsts, which equals the worst of the later times. The model
bench prints all three of each, and it fails when the logic runner gives no phase time.

Settling run and model agreement
--------------------------------

The loop bench (``phasering.benches.loop``) compares the model with a run in which the bias,
detector, pump and filter are transistors and the ring and divider are behavioural stand-ins
fitted at the same corner. The run is built as follows:

- The band that the search picks for 800 MHz is run at six control voltages from 0.4 to 1.3 V
  with its buffers, phase bus and the divider on q0, and a cubic is fitted to the frequencies.
  The stand-in ring integrates this cubic, and the model's band is the same cubic sampled every
  50 mV, so both loops run the same ring.
- The ring step run (vctrl stepped by 60 mV about the cubic's lock point, divider at N = 8)
  gives the ring lag and the divider delay. The stand-in reads vctrl through a first-order lag
  of that time constant (a buffered 1 kOhm and capacitor), and the model gets the same
  ring_lag_s.
- The loop is closed from the sequencer's preset with a phase error of about 500 ps. The
  settling run ends at reference cycle 260, and lock_cycles counts the cycles held in lock just
  before it.
- At cycle 260 the reference is delayed by 250 ps, which both loops answer linearly. The model
  starts in lock from the run's first error after the step, with its detector skewed by the
  static offset that the detector run shows beyond the pump mismatch.

model_error_pct is the largest difference of the per-cycle phase error of model and run over the
60 cycles from the step, as a share of the 250 ps step. The response has a slow tail from C1
that still stands at about 10 % of the step 40 cycles on, which is why 60 cycles are compared.

The cold-start row rests on the model's pull-in, so the bench also prints the pull-in of the run
and of the unlinearised model started from the run's own vctrl and first error. The pull-in
figures are the whole reference periods slipped (fb late positive) and the time from the release
to the lock definition.

The figures below are from hand runs of the loop bench on commit 86edc4e, one run a corner
(``python -m phasering.benches.loop --corner CORNER``). The run has the bias, detector, pump and
filter as schematic transistors with estimated wire loads and the ring and divider as fitted
stand-ins; the model is fitted in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - band
     - 2
     - 1
     - 4
     -
   * - ring lag, ring step run (ns)
     - 2.63
     - 3.31
     - 1.99
     -
   * - divider delay, ring step run (ps)
     - 232
     - 303
     - 179
     -
   * - cycles held in lock before the step (run)
     - 107
     - 37
     - 158
     - at least 20
   * - phase error before the step (ps, run)
     - -0.44
     - 19.03
     - -2.59
     -
   * - step response, model against run (%)
     - 1.22
     - 5.37
     - 1.13
     - at most 20
   * - cycles slipped in the pull-in, run and model
     - 0 and 0
     - 0 and 0
     - 0 and 0
     -
   * - pull-in to the lock definition, run (us)
     - 1.53
     - 2.23
     - 1.02
     -
   * - pull-in to the lock definition, unlinearised model (us)
     - 1.55
     - 2.27
     - 1.03
     -
   * - largest pull-in difference, model against run (ps)
     - 15.7
     - 8.9
     - 23.8
     -
   * - bench CPU time (minutes)
     - 9.8
     - 9.7
     - 10.1
     -

The three runs went side by side on a shared eight-core machine with a load of about nine. An
earlier set of the same bench on the same machine at a load of six to eight took 8.0, 7.9 and
8.6 minutes, where the bench of commit 1c5d60c, without the ring step and the reference step,
took 6.4 and 6.3 minutes at tt and ss.

On the re-centred ring the pull-in at ss peaks at 4.3 ns of phase error and does not slip, so the
cycle slips of the earlier ss run are gone, and the unlinearised model follows the run's pull-in
to within 9 ps. The largest step-response difference at ss falls 20 cycles after the step.

Nominal bandwidth
-----------------

The redesigned ring follows a vctrl step with a time constant of 2.7 ns at tt (3.4 ns at ss and
2.0 ns at ff), where the first cut took 7.4 ns. With the 15.4 uA pump of the first cut the model
then put the crossover at N = 8, 800 MHz at 1.50 MHz at tt, under the 1.6 to 2.4 MHz of the
nominal bandwidth row, because the redesigned bands have a lower Kvco/f at the tt lock point
(0.85/V). The pump now has four output units instead of three (20.5 uA at tt, Icp R unchanged),
and the crossover sits at 1.96 MHz. The pump bench holds its balance within 8.6 ps and its gain
error within 10.3 % at every corner with four units (results notes).

Results
-------

Every figure below is from the model fitted to the schematic with estimated wire loads, by the
model bench in the whole signoff run of ``bash .ci/run`` on a clean clone of commit ac2859d (one
run a corner). The fits of hand runs of the model bench on the same netlists are copied into
tests/cases for the control logic's benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - smallest phase margin (deg)
     - 61.04
     - 57.28
     - 57.48
     - at least 50
   * - crossover at N = 8, 800 MHz (MHz)
     - 1.961
     - 1.259
     - 2.475
     - 1.6 to 2.4 at tt
   * - closed-loop bandwidth at N = 8, 800 MHz (MHz)
     - 3.124
     - 1.904
     - 3.993
     -
   * - pump current (uA)
     - 20.53
     - 17.52
     - 24.43
     -
   * - ring lag (ns)
     - 2.70
     - 3.44
     - 1.95
     -
   * - cold start to the lock flag (us)
     - 5.85
     - 4.55
     - 5.39
     - at most 8
   * - loss of reference flagged (reference periods)
     - 11.91
     - 11.37
     - 12.39
     - at most 16
   * - relock, reference return to the lock flag (us)
     - 0.92
     - 0.94
     - 0.74
     - at most 5

The cold-start and loss-of-reference figures come from the control logic's cases on the same
fit. The lock times of this table are at the lock flag alone, with lockwin sampled on ring edges,
and predate the lock times above. In all three runs no lane pulse was shorter than 0.35 T and all four lanes stayed parked.
Every corner's 800 MHz band now runs within 4% of its target at vmid, so cold start at ss takes
4.55 us where it took 7.12 us on the first cut.

The smallest margin is at N = 5, band 6, at its lock point (0.791 V) at tt; at N = 8, band 0,
high end (1.200 V) at ss; and at N = 8, band 7, low end (0.500 V) at ff.

The tables give, for every N and every band that holds N x 100 MHz inside 0.5 to 1.2 V, the
margin, crossover and closed-loop bandwidth at the lock point and the margin and crossover at
both ends of the range, as the bench printed them.

tt::

     N band vlock_V  kvco/f_1/V  icp_uA   pm_lock fc_lock bw_lock   pm_0.5V fc_0.5V   pm_1.2V fc_1.2V
     5    3   0.504        0.77   20.52      64.1    1.79    2.79      64.2    1.77      64.3    1.57
     5    4   0.631        0.96   20.53      63.0    2.21    3.63      64.3    1.61      64.3    1.55
     5    5   0.720        1.16   20.53      61.2    2.62    4.53      64.3    1.50      64.3    1.51
     5    6   0.791        1.17   20.53      61.0    2.65    4.58      64.2    1.39      64.3    1.47
     5    7   0.858        1.01   20.53      62.6    2.30    3.83      64.0    1.32      64.2    1.42
     6    2   0.578        0.86   20.53      63.7    1.99    3.19      64.3    1.64      64.1    1.36
     6    3   0.704        1.06   20.53      62.1    2.42    4.09      64.3    1.49      64.0    1.32
     6    4   0.800        1.10   20.53      61.8    2.50    4.25      64.1    1.36      63.9    1.31
     6    5   0.888        0.94   20.52      63.1    2.16    3.53      63.8    1.27      63.8    1.28
     6    6   0.977        0.82   20.51      63.9    1.89    2.98      63.4    1.18      63.7    1.24
     6    7   1.073        0.65   20.49      64.3    1.52    2.30      63.0    1.12      63.5    1.20
     7    1   0.591        0.84   20.53      63.8    1.94    3.08      64.3    1.57      63.3    1.16
     7    2   0.740        1.08   20.53      61.9    2.46    4.17      64.2    1.42      63.3    1.18
     7    3   0.849        0.91   20.53      63.3    2.10    3.40      63.9    1.29      63.2    1.15
     7    4   0.966        0.79   20.51      64.0    1.84    2.89      63.4    1.18      63.1    1.13
     7    5   1.089        0.59   20.48      64.2    1.39    2.09      62.8    1.10      62.9    1.11
     8    0   0.551        0.76   20.53      64.2    1.76    2.73      64.3    1.57      61.9    0.99
     8    1   0.737        1.03   20.53      62.4    2.35    3.94      64.2    1.39      62.3    1.03
     8    2   0.875        0.85   20.53      63.8    1.96    3.12      63.7    1.25      62.4    1.04
     8    3   1.014        0.65   20.50      64.3    1.52    2.30      63.1    1.14      62.2    1.02
     8    4   1.194        0.42   20.43      62.2    1.02    1.50      62.4    1.05      62.0    1.01

ss::

     N band vlock_V  kvco/f_1/V  icp_uA   pm_lock fc_lock bw_lock   pm_0.5V fc_0.5V   pm_1.2V fc_1.2V
     5    3   0.643        0.84   17.54      62.6    1.94    3.24      64.1    1.65      63.7    0.86
     5    4   0.771        0.93   17.54      61.4    2.14    3.66      64.7    1.48      63.6    0.84
     5    5   0.882        0.74   17.52      63.8    1.71    2.76      64.9    1.38      63.4    0.82
     5    6   1.008        0.55   17.47      65.1    1.30    1.97      65.1    1.30      63.1    0.80
     5    7   1.165        0.36   17.27      63.7    0.86    1.25      65.1    1.23      62.5    0.75
     6    1   0.518        0.74   17.53      63.8    1.71    2.77      63.9    1.68      61.7    0.70
     6    2   0.713        0.87   17.54      62.2    2.00    3.37      64.5    1.53      62.0    0.72
     6    3   0.856        0.70   17.53      64.2    1.63    2.59      64.9    1.39      62.1    0.73
     6    4   1.038        0.46   17.45      65.0    1.10    1.63      65.1    1.25      61.9    0.71
     7    1   0.722        0.81   17.54      62.9    1.88    3.12      64.8    1.45      59.9    0.61
     7    2   0.918        0.59   17.51      64.9    1.38    2.13      65.0    1.33      60.2    0.63
     7    3   1.172        0.29   17.25      61.9    0.71    1.03      65.1    1.21      60.4    0.64
     8    0   0.678        0.68   17.54      64.3    1.59    2.52      64.8    1.43      57.3    0.52
     8    1   0.917        0.53   17.52      65.1    1.26    1.90      65.1    1.28      58.1    0.55

ff::

     N band vlock_V  kvco/f_1/V  icp_uA   pm_lock fc_lock bw_lock   pm_0.5V fc_0.5V   pm_1.2V fc_1.2V
     5    5   0.504        0.72   24.42      63.0    1.71    2.58      62.9    1.67      62.8    2.52
     5    6   0.600        1.00   24.43      63.2    2.33    3.71      62.6    1.58      63.0    2.45
     5    7   0.669        1.11   24.43      62.8    2.55    4.15      62.3    1.51      63.1    2.37
     6    4   0.613        0.97   24.43      63.3    2.27    3.58      62.2    1.50      63.3    2.19
     6    5   0.695        1.17   24.43      62.4    2.70    4.45      61.8    1.42      63.4    2.13
     6    6   0.757        1.35   24.43      61.3    3.07    5.27      61.3    1.34      63.4    2.06
     6    7   0.810        1.30   24.43      61.6    2.97    5.04      60.8    1.28      63.4    2.00
     7    2   0.543        0.78   24.42      63.3    1.85    2.82      62.3    1.52      63.4    1.96
     7    3   0.662        1.00   24.43      63.2    2.32    3.69      61.7    1.41      63.4    1.95
     7    4   0.751        1.29   24.43      61.7    2.95    4.99      61.0    1.30      63.3    1.89
     7    5   0.816        1.23   24.43      62.1    2.82    4.71      60.4    1.24      63.3    1.84
     7    6   0.883        1.11   24.42      62.8    2.55    4.15      59.8    1.17      63.2    1.79
     7    7   0.945        1.04   24.42      63.0    2.41    3.86      59.2    1.12      63.1    1.73
     8    1   0.548        0.77   24.43      63.2    1.82    2.77      62.1    1.48      63.1    1.75
     8    2   0.689        1.06   24.43      63.0    2.45    3.94      61.3    1.35      63.1    1.74
     8    3   0.777        1.25   24.43      62.0    2.86    4.81      60.5    1.25      63.0    1.72
     8    4   0.862        1.07   24.43      62.9    2.47    3.99      59.6    1.16      62.9    1.67
     8    5   0.938        1.01   24.42      63.2    2.34    3.73      58.9    1.10      62.8    1.63
     8    6   1.016        0.85   24.41      63.4    2.00    3.09      58.2    1.05      62.6    1.58
     8    7   1.097        0.74   24.40      63.1    1.75    2.66      57.5    1.00      62.4    1.53

Reference spur
--------------

The spur bench (``phasering.benches.spur``, ``make spur CORNER=tt``) holds the loop in lock at
800 MHz (N = 8, 100 MHz reference) with the bias, detector, pump and filter as schematic
transistors, and reads the reference spur from the ripple on the ring's control. The ring and
divider are the loop bench's stand-ins, fitted in the same run at the same corner:

- The band nearest 800 MHz at vmid is run at the six fit points from 0.4 to 1.3 V (16 ns, the
  last four periods) and a cubic is fitted. The lock point is where the cubic meets 800 MHz, and
  Kvco is its slope there.
- A ring step run about the lock point gives the ring lag. The stand-in reads vctrl through
  that lag, because the transistor ring reads vctrl through its V2I.
- The run starts at the lock point with both filter capacitors at the lock-point voltage and fb
  aligned to the reference. The loop settles its own static offset for 40 reference cycles, and
  the last 10 whole periods are read. Steps are at most 20 ps at ngspice's default tolerances,
  as in the loop bench's settling run.

The fref component of the ripple is a Fourier sum over each of the ten periods, after the
straight line through the period means is taken out. Narrowband FM then gives the spur as
20 log10(Kvco Vpeak / (2 fref)). The bench refuses a record whose component moves from period to
period by more than 10 % of its mean, unless that movement is below the amplitude of a -80 dBc
spur. The balance of the detector block run at the lock point (+4.8 ps at tt) does not predict
this loop's offset (-5.2 ps at tt, with the stand-in's fb edge), so the run does not start from it.

The row is read after the lag, where the ring takes its control. vctrl itself is printed beside
it and reads 4.2 to 7.3 dB higher. Either meets the -35 dBc of the specification by over 55 dB.

The figures below are from ``signoff sim signoff/pll.toml spur --corner CORNER`` on commit
5011371, schematic with estimated wire loads and the ring and divider as fitted stand-ins. tt
and ss ran side by side, ff alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - band
     - 2
     - 1
     - 4
     -
   * - lock point on the ring's cubic (V)
     - 0.8844
     - 0.9268
     - 0.8685
     -
   * - Kvco at the lock point (MHz/V)
     - 705.6
     - 458.0
     - 887.9
     -
   * - ring lag (ns)
     - 2.63
     - 3.31
     - 2.00
     -
   * - vctrl ripple, peak to peak (mV)
     - 0.240
     - 0.303
     - 0.235
     -
   * - vctrl ripple at fref, peak (uV)
     - 3.77
     - 8.75
     - 1.44
     -
   * - ring control ripple at fref, peak (uV)
     - 1.95
     - 3.79
     - 0.89
     -
   * - phase error at the end (ps)
     - -5.18
     - -5.96
     - -2.84
     -
   * - spur from vctrl, without the lag (dBc)
     - -97.51
     - -93.96
     - -103.88
     -
   * - reference spur (dBc)
     - -103.27
     - -101.24
     - -108.03
     - at most -35
   * - bench time (minutes)
     - 2.2
     - 2.1
     - 2.7
     -

At ff the fref component still creeps by up to 13 % from period to period with the loop's slow
tail, which the -80 dBc floor lets through. That is about 1 dB on a spur 73 dB inside the limit.

The default tolerances were checked at tt on the bench's own deck, run by hand at reltol 1e-4,
chgtol 1e-16 and 10 ps steps, and at reltol 1e-5, chgtol 1e-16 and 5 ps steps. The spur read
-103.27, -104.97 and -104.98 dBc, and the vctrl component 3.77, 2.96 and 3.06 uV. The defaults
read 1.7 dB high, on the safe side, so the bench keeps the loop bench's settings.

Pump balance
------------

Near lock the detector and pump decide the static phase offset, and a pump whose charge per
period does not follow the skew would act as a dead zone. The pump balance bench
(``python -m phasering.benches.pump --corner CORNER``) checks both on the schematic. The detector
drives the pump through the loop's wire loads, the pump's output is held by a source at 0.5,
0.85 and 1.2 V, and fb is skewed against the reference by -80 to +80 ps (5 ps steps within
40 ps of zero, 10 ps beyond). Each skew runs two reference periods, and
the net charge of the second is taken from the source current. The whole sweep is one ngspice
job.

The bench prints the skew of zero net charge (balance_offset_ps, the worst of the three control
voltages), the largest deviation of the local slope dQ/dskew from the mean of the steady up and
down currents between 5 and 80 ps of skew either way (gain_error_pct), and that current at
0.85 V (pump_current_ua). We hold the offset within 10 ps and the slope within 20 % of the
current at every corner, so that halving the pump current for the nominal bandwidth leaves the
static offset well inside the 50 ps lock window.

.. list-table:: Pump balance with the 15.4 uA pump (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - skew of zero charge at 0.5 V (ps)
     - -0.26
     - -1.89
     - +0.33
   * - skew of zero charge at 0.85 V (ps)
     - -2.19
     - -2.54
     - -1.51
   * - skew of zero charge at 1.2 V (ps)
     - +1.19
     - +5.70
     - +0.24
   * - gain error (%)
     - 8.3
     - 9.6
     - 10.2
   * - pump current at 0.85 V (uA)
     - 15.40
     - 13.16
     - 18.32

The up current falls by 2.7 % at ss and 1.2 V, where the PMOS path runs short of headroom, and
that sets the largest offset. The slope is steepest within 20 ps of balance, where it stands up to
10 % above the steady current.

The 30.7 uA pump that preceded this one gave offsets of +34.0, -28.8 and -41.8 ps at tt over the
same three control voltages and a gain error of 44.4 % at ff and 1.2 V. The note on the pump's
charge per pulse near balance gives the cause and the two redesigns that failed.
