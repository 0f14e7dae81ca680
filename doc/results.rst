Results
=======

Every figure below comes from one whole run of ``bash .ci/run`` (which runs ``make check`` and so
``signoff run signoff/pll.toml``) on a clean clone of commit 70aff13, on eight cores. All are on
the schematic with estimated wire loads (spice/wires.spice), at the three corners of the locked
limits: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V,
-40 C, low). Nothing is extracted. Rows marked model come from the loop model fitted to block runs
of the same corner in the same bench. That run ended SIGNOFF FAIL for one reason: the planted
loss-of-reference counter fault aims at the logic bench, which now fails three cold starts of its
own (below), so the fault could not be shown caught, and it was not yet on the pending list. It is
listed now (pll:faults:lor_counter_64). The run shared the machine with a long convergence run,
so its bench times are not those of an idle machine.

Rows not met or not built
-------------------------

- logic_bench: with cold start timed to the one lock definition (the later of the lock flag and
  the phase error entering 50 ps for good), the scaled cold starts at ss, N = 8 with the ring fit
  at 94, 95 and 96 % reach lock at 8.16, 8.32 and 8.41 us against the 8 us of cold_lock. The other
  703 checks pass.
- drift_margin (project row): missed at every corner since the ring's redesign (note on band
  drift after the redesign).
- ref_spur, jitter, route, setup_slack and hold_slack: their benches are not built.

Specification rows
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - slowest band at 0.5 V (MHz, ring)
     - 342.1
     - 300.2
     - 424.0
     - at most 500
   * - fastest band at 1.2 V (MHz, ring)
     - 1232.4
     - 1008.5
     - 1551.1
     - at least 800
   * - smallest overlap of adjacent bands (%, ring)
     - 68.6
     - 58.3
     - 74.9
     - at least 25
   * - phase spacing, worst of 20 mismatch samples (ps, spacing)
     - 11.02
     -
     -
     - at most 12
   * - shortest lane pulse, ring-driven, N = 5 and 8 (T, lanes)
     - 0.4011
     - 0.4024
     - 0.3926
     - at least 0.35
   * - bad lane moves of 18 (lanes)
     - 0
     - 0
     - 0
     - 0
   * - lane start phase (lanes)
     - 0
     - 0
     - 0
     - 0
   * - lane pulses while parked (lanes)
     - 0
     - 0
     - 0
     - 0
   * - smallest phase margin over N = 5 to 8 and every band (deg, model)
     - 61.05
     - 57.28
     - 57.48
     - at least 50
   * - cold start to lock (us, model with the control logic)
     - 6.95
     - 5.85
     - 6.15
     - at most 8
   * - loss of reference flagged (reference periods, model)
     - 11.85
     - 11.28
     - 12.35
     - at most 16
   * - short lane pulses at loss of reference (model)
     - 0
     - 0
     - 0
     - 0
   * - lanes held low without reference (model)
     - 4
     - 4
     - 4
     - 4
   * - relock after the reference returns (us, model)
     - 1.71
     - 1.88
     - 1.45
     - at most 5
   * - cycles held in lock at the end of the settling run (loop)
     - 107
     - 37
     - 158
     - at least 20
   * - settling run, model against the run (%, loop)
     - 1.22
     - 5.38
     - 1.13
     - at most 20
   * - whole deck in lock, model against the deck (%, inlock)
     - 2.64
     - 2.16
     - 1.31
     - at most 20
   * - divided-clock count errors, whole deck (inlock)
     - 0
     - 0
     - 0
     - 0
   * - offsets corrected the wrong way, whole deck (inlock)
     - 0
     - 0
     - 0
     - 0
   * - supply power in lock at 800 MHz, four lanes (mW, inlock)
     - 10.98
     -
     -
     - at most 12 at tt
   * - failed checks of the logic bench (logic, no corner)
     - 3
     -
     -
     - 0
   * - outputs unknown after reset (logic, no corner)
     - 0
     -
     -
     - 0

The spacing samples gave a worst of 11.02 ps (sample 5), a mean of 6.90 ps, and 6 of 20 within the
6 ps stretch row. The same seeds by hand give the same figures.

.. figure:: plots/tuning_curves.png
   :width: 100%

   Tuning curves of the schematic ring with estimated wires, three points a band, from the ring
   bench of the clean-clone run of commit 11f943a held to two cores (``python -m phasering.plots
   tuning --ring-runs build/signoff/pll/spec/ring --name ...`` in that clone). The shaded band is
   500 to 800 MHz. That run is not the run of the tables on this page, and it failed on the
   spacing bench, which a merge had broken (fixed in commit d7d6006); its ring bench ran whole.

Project rows
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - token offset decay time constant near 800 MHz (ns, ring)
     - 0.998
     - 0.846
     - 1.086
     - at most 100
   * - token offset decay time constant near 500 MHz (ns, ring)
     - 1.718
     - 1.493
     - 2.068
     - at most 100
   * - crossover at N = 8, 800 MHz (MHz, model)
     - 1.961
     -
     -
     - 1.6 to 2.4 at tt
   * - skew of zero net charge, worst of three vctrl (ps, pump)
     - -2.36
     - +8.57
     - -1.37
     - within 10
   * - charge slope against pump current, largest error (%, pump)
     - 8.4
     - 9.1
     - 10.3
     - at most 20
   * - lockwin flag, reference 5 ns ahead (lockwin)
     - 0
     - 0
     - 0
     - 0
   * - lockwin flag, reference 5 ns behind (lockwin)
     - 0
     - 0
     - 0
     - 0
   * - lockwin flag, aligned (lockwin)
     - 1
     - 1
     - 1
     - 1
   * - lockwin flag, reference 55 ps ahead and 55 ps behind (lockwin)
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - lockwin flag, reference 155 ps ahead and 155 ps behind (lockwin)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - cycles with lockwin clear, aligned whole deck in lock (inlock)
     - 0
     - 0
     - 0
     - 0
   * - vctrl from vlo after preset (mV, preset)
     - 2.14
     - 3.74
     - 1.56
     - at most 10
   * - vctrl from vhi after preset (mV, preset)
     - 2.80
     - 4.53
     - 2.02
     - at most 10
   * - shortest lane pulse, pulse-driven (T, selector)
     - 0.3841
     - 0.3747
     - 0.3948
     - at least 0.35
   * - bad moves of 18, pulse-driven (selector)
     - 0
     - 0
     - 0
     - 0
   * - start phase, pulse-driven (selector)
     - 0
     - 0
     - 0
     - 0
   * - pulses while parked, pulse-driven (selector)
     - 0
     - 0
     - 0
     - 0
   * - band drift margin over temperature and supply (%, drift)
     - -4.43
     - -11.97
     - -6.19
     - at least 0

The lane rows come from the lanes bench: ring, buffers, the phase bus and one selector driven by
the ring, with the three other lanes as three copies of the selector's phase input on every phase
line. The selector bench drives the phases from pulse sources through the real buffers. The
lock-window rows come from the detector and divider at 800 MHz, N = 8; the reset pulse of the
detector there is 252 ps at tt, 329 ps at ss and 192 ps at ff.

Closed loop
-----------

Bench loop is the settling run: the ring and divider are phase-domain stand-ins fitted from the
transistor ring of the same run (a cubic over vctrl 0.4 to 1.3 V at the preset band), read
through a first-order lag of the ring lag that the bench's own ring step measures (2.63, 3.31 and
1.99 ns at tt, ss and ff), and the bias, detector, pump and filter are transistors. The loop
starts with vctrl preset at vmid and fb 500 ps behind the reference. No cycle slipped in the
pull-in at any corner, and run and unlinearised model entered the lock definition at 1.53 and
1.55 us (tt), 2.23 and 2.27 us (ss) and 1.02 and 1.03 us (ff). Lock is counted over the 260
cycles before a 250 ps reference step applied in lock, and model_error_pct is taken over 60
cycles of the response to that step.

Bench inlock, in the run above, found its lock point on the deck of its offset runs, with hold
on, so the first errors landed within 3 ps of the applied offsets. Its aligned run was the whole
transistor deck, four lanes enabled with 50 fF each, for ten reference cycles: it gave the count,
the power (10.98 mW at tt, 9.74 at ss and 12.89 at ff) and the lock window, which stayed set in
every cycle at every corner. The two offset runs, with the reference 300 ps ahead of fb and
300 ps behind, read only the loop, so the four selectors were cut to the load they put on the
phase lines; their half difference was compared with the model, which carries the ring lag of
the bench's own step.

Since that run the bench runs the whole deck once a corner, at 12.5 ps steps (note on the inlock
bench as one run). Four aligned cycles give the power and the lock window (five readings), the
reference then moves 300 ps late and three cycles later 600 ps early, C1 gives the correction of
each step, and the count is taken over all ten cycles. The model starts at the run's first
error, with the frequency error and offset fitted on the aligned cycles, and is compared from the
first step on. By hand (``signoff sim``, schematic) it gave the same verdicts, 10.96, 9.72 and
12.88 mW and a model agreement of 0.75, 0.47 and 1.13 % at tt, ss and ff.

The model bench's pump current is 20.5, 17.5 and 24.4 uA, its crossover at N = 8, 800 MHz 1.96,
1.26 and 2.48 MHz, and the ring lag it measures 2.70, 3.44 and 1.95 ns at tt, ss and ff. Its
cold start and relock times are the later of the lock flag and the phase error entering the lock
definition for good.

Control logic
-------------

The logic bench (cocotb in Icarus around the loop model, on the fits in tests/cases) ran 706
checks in 12 cases. Three fail, the scaled cold starts at ss listed above, and no output is
unknown after reset.

Run time
--------

The whole CI run of 70aff13 took 43 minutes and its runs summed 262 bench minutes, but it shared
the machine with a 144-minute convergence run. An idle clean-clone run of 25201da on eight cores
took 65 minutes, 344 minutes of user CPU time and 332.7 bench minutes for pll.toml (inlock at ff
29.3 minutes), so a two-core machine would have needed about 175 minutes against CI's 120. The
budget is now at most 200 minutes of user CPU time for the whole run and 180 bench minutes, with
no run over 12 minutes. .ci/run prints the user CPU time of the whole run last, after make
check's bench times.

These cuts were made, each run at one corner or more against its figures before:

- ring: the Charlie-model decks (about 1.7 minutes a corner) run only in ``make ring``, because no
  row reads that error. The token kick comes after ten periods instead of twelve and the decay is
  fitted over eight edges instead of twelve.
- loop: the six fit points run the ring and buffers without the divider, whose delay comes from
  the ring step run (0.84 instead of 1.51 minutes at tt, the same fitted frequencies).
- spur: the band comes from the band search's probes, and the stand-in is the ring's tangent from
  the step run that straddles a first guess of the lock point, instead of an eight-band sweep and
  a six-point cubic.
- inlock: one whole-deck run a corner with the four selectors on transistors and reference steps
  of each sign, instead of the aligned run and two offset runs, at 12.5 ps steps from a
  convergence run (note on the inlock bench as one run).
- selector and lanes: toggles 6.3 lane periods apart and shorter start, park and restart spans,
  set by the selector's synchroniser, and the lanes bench's bands from the band search (note on
  the selector and lanes bench times).

The ring and model sweeps stay apart. signoff takes each figure from the bench of its name, and
the locked rows read f_min, f_max and band_overlap as ring figures and the loop rows as model
figures, so one sweep cannot feed both while benches share no results (pending row
ring-model-merge).

Bench minutes, as make check prints them. Before is a signoff run of 25201da on this eight-core
machine with four benches at a time and up to four other ngspice runs beside it. After is the
idle clean-clone run of ``bash .ci/run`` of 1d9c9db on eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
   * - inlock
     - 44.2
     - 35.4
   * - lanes
     - 27.6
     - 29.0
   * - spacing (20 samples)
     - 23.5
     - 23.9
   * - ring
     - 20.5
     - 14.2
   * - loop
     - 20.4
     - 19.7
   * - selector
     - 14.7
     - 11.3
   * - model
     - 11.7
     - 14.0
   * - drift
     - 7.5
     - 7.4
   * - lockwin
     - 7.0
     - 7.0
   * - spur
     - 6.3
     - 5.0
   * - flow
     - 6.2
     - 6.3
   * - pump
     - 4.9
     - 4.6
   * - faults (model at tt, logic)
     - 4.9
     - 4.3
   * - logic, preset
     - 1.6
     - 1.7
   * - pll.toml
     - 200.8
     - 183.8
   * - ring.toml (ring_alone)
     - not run
     - 6.2

The run of 1d9c9db passed in 31.5 minutes with 185.2 minutes of user CPU time and 189.9 bench
minutes. Its longest runs were lanes at ff (12.9 minutes), inlock at ff (12.4) and inlock at tt
(12.0). Benches whose decks did not change ran up to 1.2 times longer than in the run before,
because eight runs shared the machine instead of four.

The same commit was then run as a two-core machine would run it: a second clean clone, with
``bash .ci/run`` held to two cores by ``taskset -c 0,1`` (so signoff ran two benches at a time),
while other ngspice runs used the other six cores. It passed in 87.0 minutes against CI's 120,
with 163.5 minutes of user CPU time and 165.6 bench minutes (pll.toml 160.2, ring.toml 5.4). Its
longest run was inlock at ff, 12.8 minutes, and no other run passed 9. On two cores the user CPU
time and the bench sum are met, and the longest run is not (pending row ci-bench-time). The whole-deck run with four
selectors takes 8.7 to 9.7 minutes of the inlock bench at every corner, and the selectors hold
2332 of its 3409 devices, so a selector with fewer devices is the lever left.

A second two-core run, of commit b63c6ff (the same benches, with the wrap-around fault of the
ring configuration added since), passed in 93.3 minutes with 172.0 minutes of user CPU time and
174.5 bench minutes (pll.toml 160.5, ring.toml 14.0, of which the fault's copy took 7.0). Its
longest run was inlock at tt, 12.2 minutes, and inlock at ff took 12.1, so the longest run is
still over 12 (pending row ci-bench-time). The runs are those of 1d9c9db to within the spread
of a shared machine (inlock 34.2 and 35.0 minutes for its three corners, lanes 26.4 and 22.3,
spacing 16.5 and 18.0).

The two-core run of commit 0d5ebcb, whose ring is the locally wired one (layout notes), gave the
same figures as that of b63c6ff in every row of both configurations. It passed in 96.5 minutes
with 178.3 minutes of user CPU time and 180.4 bench minutes, over the 180 by 0.4: ring.toml took
16.9 minutes against 14.0, because the extracted ring holds 633 devices against 498, and pll.toml
163.5 against 160.5 with no deck changed. Its longest run was inlock at ff, 12.7 minutes.
On eight cores, the clean-clone run of commit dadbcd3 (the same benches, with the operating-point
search written once) passed in 36.0 minutes with 184.7 minutes of user CPU time and 187.7 bench
minutes, its longest run inlock at ff at 11.5 minutes, and printed the same figures as the run of
0d5ebcb in all 49 bench runs.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

Every row met before is met after. The rows whose figures moved are below (before: the signoff
run of 25201da; after: the CI run of 1d9c9db; schematic with estimated wire loads, model figures
on the fit of the same run). Every other figure, the 20 spacing samples among them, came out the
same to the printed digit.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Why it moved
   * - lane_pulse (T)
     - 0.4003 / 0.3977
     - 0.4026 / 0.4017
     - 0.3927 / 0.3926
     - moves packed closer, the shortest low time lands elsewhere in the lane cycle
   * - ref_spur (dBc)
     - -103.27 / -104.10
     - -101.24 / -102.64
     - -108.03 / -108.23
     - Kvco from the ring step's tangent (694.6 against 705.6 MHz/V at tt)
   * - model_agreement_deck (%)
     - 2.64 / 0.75
     - 2.16 / 0.47
     - 1.31 / 1.14
     - one run with steps of each sign against the model with the fitted frequency error and offset
   * - power (mW)
     - 10.975 / 10.955
     -
     -
     - over the four aligned cycles instead of ten
   * - token_decay (ns)
     - 0.998 / 1.029
     - 0.846 / 0.870
     - 1.086 / 1.117
     - decay fitted over eight edges
   * - token_decay_low (ns)
     - 1.718 / 1.764
     - 1.493 / 1.534
     - 2.068 / 2.143
     - decay fitted over eight edges

Ring run lengths
----------------

A ring released from reset settles as its tokens spread. We ran each band of the model bench's
ring deck at tt for 40 ns at 7 ps steps, at 0.5 and 1.2 V, and read the frequency over every
pair of periods (the deck that ``signoff sim signoff/pll.toml model --corner tt`` wrote at
commit 7464d79, run by hand in ngspice, schematic). A pair is within 0.1 % of the settled
frequency once it starts after 6 to 9 ns at 1.2 V and after 12.6 to 14.4 ns at 0.5 V. At the
drift bench's hot extreme the 0.5 V points settle later still, near 19 ns. Two benches ran well
past what their points need, and now stop sooner:

- drift: the band runs at vmid take 20 ns instead of 40, and the range runs 26 ns at 0.5 V and
  20 ns at 1.2 V instead of 48, each read over its last two periods instead of eight. An even
  number of periods cancels the two rising tokens of a phase.
- lanes: the vctrl runs stop five target periods after 12 ns (22 ns at N = 5, 18.25 ns at
  N = 8) instead of after 24 target periods, read over two periods instead of eight.

Both benches refuse a reading whose two periods start before 12 ns, so a ring far slower than
the run was set for fails the bench instead of giving an unsettled figure.

Each bench ran before and after with ``signoff sim signoff/pll.toml BENCH --corner C -j 1``, at
commit 7464d79 and at the commits that changed it (drift 25c85d7, lanes 2665948), on the
schematic with estimated wire loads. Times are the CPU seconds of the whole command as
``/usr/bin/time`` gives them, on the eight-core machine with three to six other ngspice runs
beside it. Every point's frequency agreed with the long run within 0.072 % for drift (24 points
a corner, worst hot band 7 at vmid at ss) and 0.042 % for lanes (4 points a corner).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU min before
     - CPU min after
     - Figures before
     - Figures after
   * - drift
     - tt
     - 4.59
     - 2.73
     - margin -4.43 %
     - margin -4.42 %
   * - drift
     - ss
     - 4.73
     - 2.52
     - margin -11.97 %
     - margin -11.98 %
   * - drift
     - ff
     - 4.89
     - 2.60
     - margin -6.19 %
     - margin -6.19 %
   * - lanes
     - tt
     - 7.56
     - 6.27
     - min pulse 0.4011 T
     - min pulse 0.4003 T
   * - lanes
     - ss
     - 5.44
     - 4.77
     - min pulse 0.4024 T
     - min pulse 0.4026 T
   * - lanes
     - ff
     - 9.09
     - 9.09
     - min pulse 0.3926 T
     - min pulse 0.3927 T

The drift bench picked the same bands in every case, and its row stays missed at every corner
(pending row pll:spec:drift_margin). The lanes bench kept 0 bad moves, start phase 0 and 0 parked
pulses at every corner. Its vctrl moved by 0.1 mV at tt, by 0.8 and 0.3 mV at ss and not at ff,
and the smallest lane pulse of one N moved by up to 0.0014 T (N = 5 at tt, 0.4017 to 0.4003 T).
The lane runs themselves are unchanged, and their time moved by up to 20 % from one run to the
next with the machine's load. The part that changed, the band and vctrl runs, took 86, 82 and
96 s at tt, ss and ff before and 62, 54 and 67 s after (the bench's own print). The cuts save
about 7.7 CPU minutes over the three corners, 6.4 of them in the drift bench, against the 30
that the budget of 180 bench minutes needs (pending row ci-bench-time).

Other runs were looked at and left as they are:

- The model and ring sweeps read each point over the last two periods of 16 ns at 14 ps steps.
  That is short of settled already. Against the 40 ns runs at 7 ps, the 0.5 V points read 0.09
  to 0.35 % high at tt and the 1.2 V points 0.04 to 0.12 % low. Ending the model's runs at 14 ns
  instead of 16 moves its 0.5 V points by up to 0.53 % at tt, 1.10 % at ss and 0.05 % at ff.
  Only the 1.2 V points could end sooner (14 ns, within 0.05 %), which would save about 5 s a
  run. The fastest point at ff (band 0 at 1.2 V, 1551 MHz) gets 46 steps a cycle of 14 ps,
  under the 50 of the tool notes (pending row ring-sweep-reading).
- A max step that follows the period does not hold 0.1 %. At tt, band 7 at 0.5 V (342 MHz) in
  a 16 ns run of the same deck read +0.003, +0.09 and +0.50 % against 7 ps steps with 14, 28 and
  56 ps, for 5.1, 4.1 and 4.0 CPU seconds, of which about 1.1 s is loading the deck. Band 0 at
  1.2 V read 0.13 % low with 14 ps against 7 ps.
- The selector deck of commit 7464d79 at 50 steps a period instead of 100, run by hand in
  ngspice, took 207 s instead of 214 s at tt (30150 time points against 33160), with
  min_pulse_t 0.3842 against 0.3841 T. The solver's own steps at the phase edges set its time,
  so its step is unchanged.
- The ring bench's token kick could come at 11 ns instead of 15 ns while its locate run keeps ten
  rising edges, which saves about 11 s a corner. It is left as it is.
- One spacing sample at tt (``signoff sim signoff/pll.toml spacing --corner tt --samples 2``)
  took four probes of about 6 s and its 38 ns run about 34 s. The first probe needs 14 ns to
  hold four rising edges after 6 ns in band 3, and the fit needs twenty cycles after 10 ns, so
  neither was cut.
