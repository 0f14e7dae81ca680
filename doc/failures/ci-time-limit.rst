CI over its time limit
======================

The landing of the balanced pump, the model bench, the spacing bench and the pump bench did not
finish within CI's 120 minutes. The last landed run had taken 42 minutes.

Cause
-----

The new benches roughly tripled the CPU time of a whole signoff run. A whole run of
``bash .ci/run`` on a clean clone of commit 7a5ea41, on eight cores, gave these times (wall
time of each run, with eight runs sharing the machine, as make check prints them). For its last
hour up to five single-bench runs shared the machine with it, which slowed the drift, lockwin,
selector and fault runs. The spec check took 107 minutes and the faults about 15 more.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - What costs the time
   * - inlock
     - 3
     - 123.2
     - two offset runs of the whole deck with four running selectors, 8 band and 10 fit points of 40 ns
   * - loop
     - 3
     - 102.3
     - 3 us settling run at 20 ps steps, 8 band and 10 fit points of 40 ns
   * - lanes
     - 3
     - 94.5
     - lane runs with three more selectors running on phase 0 as the other lanes
   * - ring
     - 3
     - 79.8
     - 40 sweep points of 40 ns
   * - selector
     - 3
     - 65.5
     - 270 ns at 200 steps a period
   * - model
     - 3
     - 54.4
     - 40 sweep points of 24 ns, which the loop model needs
   * - spacing
     - 20
     - 50.3
     - five runs a sample: four band and vctrl probes and the spacing run
   * - lockwin
     - 3
     - 34.1
     - five offsets of 75 ns at 200 steps a period
   * - pump
     - 3
     - 19.0
     -
   * - preset, logic
     - 4
     - 5.3
     -

The drift bench (two sets of eight 80 ns band runs and eight 80 ns range runs a corner) and the
two faults came on top. The quarter-mirror fault was aimed at the phase margin row, which holds at
every corner, so it ran the model bench three more times.

Fix
---

Each bench was cut to what its rows read, without easing a row or leaving a gate out of CI:

- ring: three points a band (0.5, 0.85 and 1.2 V) of 24 ns, read over the last two periods as in
  the model bench. The rows read the band ends and the spread at vmid; the model bench measures
  the full tuning curve. At ss the sweep moved f_min from 264.9 to 266.7 MHz, f_max from 882.2 to
  884.8 MHz and the overlap from 77.5 to 77.1 % (``signoff sim signoff/pll.toml ring --corner ss``).
- loop and inlock: the band is picked from 20 ns runs at vmid over the last four periods, as in the
  lanes bench, and the cubic stand-in is fitted to six points of 40 ns instead of ten.
- lanes: the three other lanes are their input devices on each phase line (and-or pair and the
  first two inverters of each enable clock) instead of three running selectors. At tt the lane
  runs at N = 8 and 5 took 370 and 353 s instead of 645 and 773 s, and the smallest lane pulse
  moved from 0.3933 to 0.3927 T (``signoff sim signoff/pll.toml lanes --corner tt``).
- lockwin: its limit of 15 minutes was below its time on a loaded machine (13 to 15 minutes in
  the run of 7a5ea41, which failed its three rows by the time-out at tt); the limit is now 45.
- selector and lockwin: 100 steps a period instead of 200. Their rows read lane pulses to 0.35 T
  and a flag.
- drift: 40 ns runs to pick the band and 48 ns runs for the range at the other extreme, instead
  of 80 ns for both.
- the quarter-mirror fault is aimed at the nominal bandwidth row, held at tt alone, so it reruns
  one model bench. The model on the tt fit at a quarter current gives a crossover of 0.59 MHz
  against the row's 1.6 to 2.4 MHz.

The settling run of the loop bench grew from 300 to 360 cycles, because at ss the loop now
enters the lock window after about 290 cycles and the run of 7a5ea41 ended with 5 cycles held
against the row's 20. With 360 cycles ``signoff sim signoff/pll.toml loop --corner ss`` held 64.
Steps of 40 ps in the settling run were tried and dropped: at tt they saved a quarter of its time
and moved the phase error by up to 15 ps.

The drift bench at tt with its shorter runs took 14.6 minutes and gave a margin of 15.64 %
(15.63 % before); the selector bench at ss 10.2 minutes instead of about 22.

After the fix a whole run of ``bash .ci/run`` on a clean clone of commit 17014a9 took 85 minutes
on eight cores (spec check 72.7 minutes, faults 11) and its bench runs summed to 556 minutes,
against 120 minutes and 737 before. That is under CI's limit but over the 60 minutes and 240 CPU
minutes aimed at; the results notes give every bench's time, and the row stays on the pending
list.

The bench-time table that make check prints counted each fault's own logs as well as the bench
runs inside them (568.8 minutes printed for 556.3); the script now leaves a log out when runs lie
further down in its folder, with a test.

Second round
------------

The run of 17014a9 was used to find where each bench spends its time (ngspice ``rusage all``
after each transient, and the log times of every deck). We then made these cuts, each checked
at one corner or more against the figures it printed before:

- lanes: at ff the other lanes' lumped clock inverters cost about four times the Newton
  iterations. They are now three devices at the selector's own sizes (note on the lanes bench at
  ff), and a lane run at ff takes 6 to 8 minutes instead of 21 to 23.
- lockwin: the three offsets that the rows read (5 ns ahead, aligned, 5 ns behind) instead of
  five, each run 50 ns after the first fb edge instead of 75, since the flag holds its value from
  the third cycle on. Flags, reset pulse and offsets were unchanged at tt and ss.
- selector: toggles 7.3 periods apart instead of 8.3 (a move lands on the fourth lane rise at the
  latest), the first toggle eight periods after en rises, and shorter parked and restart spans.
  Every figure was unchanged at tt and ss.
- pump: the skews of -200 and +200 ps, which no figure read, are left out.
- inlock: the detector runs only with ref and fb aligned, the one case its figures read.
- loop: three fb skews (-100, 0 and +100 ps) for the balance offset, which is interpolated
  between the two that bracket it, and KLU in the settling run. At tt 300 ns of the settling
  deck gave the same fb edges within 0.01 fs in 10% less time.

A whole run of ``bash .ci/run`` on a clean clone of commit a3c72e9 then took 79 minutes (spec
check 66.1, faults 12) and its bench runs summed to 488 minutes, against 85 and 556 before. The
results notes give every bench's time.

Cheaper ring frequency points were looked for and not found. We ran the model bench's band decks
for bands 0 and 7 at each corner as separate 72 ns runs, and as one run with vctrl stepped
through the five points. After a cold start the frequency settles with a time constant of 8 to
10 ns, and after a vctrl step it falls 6 to 22% and recovers at the same rate. No shorter or
stepped run held the 24 ns figures within 0.1 %, so the sweeps are unchanged (pending row
ring-sweep-settling).

What is left is set by the benches that the rows need. The locked rows read loop, inlock, ring
and model figures from benches of those names, so the band sweeps of ring and model, and the
band picks and fits of loop and inlock, cannot be merged into one run a corner. The settling run
takes 15 to 20 minutes a corner and needs its 360 cycles for the 11% pull-in at ss, which waits
on the ss band plan. The two offset runs of the whole deck take about 9 minutes each. The quarter-
mirror fault reruns the model bench at tt (12 minutes). The 60 minutes aimed at need a sum near
370 minutes with the long benches started first. In this run the benches started in the order
of their rows, the locked rows first, so the inlock bench started about 18 minutes in.

Third round: two cores
----------------------

An idle clean-clone run of 25201da on eight cores passed in 65 minutes but used 344 minutes of
user CPU time, so on a two-core machine CI would have needed about 175 of its 120 minutes. The
budget became 200 user CPU minutes for the whole run and 180 bench minutes, with no run over 12.

Cause
~~~~~

Four benches each swept or probed the ring before their own runs (loop, inlock, spur, lanes),
the ring bench ran Charlie-model decks that no row reads, the inlock bench ran the whole deck
three times a corner, and the selector and lanes benches left more than a move needs between
their step toggles.

Fix
~~~

- ring: the Charlie-model decks run only in ``make ring``, and the token kick comes after ten
  periods and is fitted over eight edges (6.7 to 4.5 minutes a corner).
- loop: the fit points run without the divider.
- spur: band search probes and the ring step's tangent in place of the band sweep and the fit.
- inlock: one whole-deck run a corner with reference steps of each sign (note on the inlock
  bench as one run).
- selector and lanes: moves 6.3 periods apart and shorter spans around them, and the lanes
  bench's bands from the band search (note on the selector and lanes bench times).
- .ci/run prints the user CPU time of the whole run last, and make check prints the bench
  minutes of every configuration together.

The clean-clone run of 1d9c9db on eight cores passed in 31.5 minutes with 185.2 minutes of user
CPU time and 189.9 bench minutes (results notes, Run time). Eight runs at a time stretch each one:
the lanes bench at ff took 12.9 minutes there, and the inlock bench 12.0 to 12.4 at tt and ff.
Held to two cores with ``taskset -c 0,1``, the same commit passed in 87.0 minutes with 163.5
minutes of user CPU time and 165.6 bench minutes, and only the inlock bench at ff passed 12
minutes (12.8).
A second two-core run, of commit b63c6ff with the ring configuration's fault added, passed in
93.3 minutes with 172.0 minutes of user CPU time and 174.5 bench minutes, with the inlock bench
at 12.2 minutes at tt and 12.1 at ff.
With the locally wired ring (commit 0d5ebcb) the two-core run passed in 96.5 minutes with 178.3
minutes of user CPU time and 180.4 bench minutes, so the bench sum is now 0.4 minutes over its
budget. The ring configuration's runs grew from 14.0 to 16.9 minutes with the extracted ring's
633 devices (498 before), and the inlock bench at ff took 12.7.

What is left
~~~~~~~~~~~~

- The inlock bench's whole-deck run of ten cycles with four selectors takes 8.7 to 9.7 minutes
  of its 11 to 12.4 at every corner. At ff its time is set by the Newton iterations (4.5 a time
  point, 95 % of it in device evaluation), not by the step, and the selectors hold 2332 of the
  deck's 3409 devices.
- The lanes bench's N = 5 run costs 1.3 times its N = 8 run, because the solver's step follows
  the ring's edges rather than the lane period, and at ff its time points rise by a quarter and
  its iterations by 44 % against tt. A looser truncation tolerance made ff slower.
- The spacing bench spends 9.5 of its 23.9 minutes in the four probes of each sample that find
  its band and vctrl.
- The ring and model sweeps cannot share one run while signoff takes each figure from the bench
  of its name (pending row ring-model-merge).

Fourth round: the drawn ring
----------------------------

With the extracted ring in every bench that holds the ring, the clean-clone CI run of commit
33a8a85 spent 271.4 bench minutes on pll.toml's rows, 7.9 on its faults and 5.6 on ring.toml's
bench, against 180. Five runs passed 12 minutes, all at ff: lanes 31.6, inlock 20.4, model 14.7,
loop 14.3 and ring 12.5.

Cause
~~~~~

At tt and ss the extracted ring does not reach 800 MHz (band 0 at 1.2 V: 745.6 and 614.7 MHz),
so the benches that need the 800 MHz lock point cannot give a figure there. They still ran their
band search, vctrl probes and fits before stopping, and the lanes bench ran a whole N = 8 lane run
at a vctrl far above the control range (1.28 V at tt, 1.92 V at ss). Together with the 20 spacing
samples at tt that came to about 87 bench minutes with no figure.

At ff the lanes bench's N = 5 run took 21.4 minutes against 7.0 for N = 8. Its time step was
held to 50 steps a lane period, 40 ps at 500 MHz, which is too long for the ring's edges, so the
solver rejected a third of its time points and needed twice the Newton iterations of each kept
point. The first 30 ns of the ff lane runs, run alone with ``rusage all``, gave:

.. list-table::
   :header-rows: 1

   * - Run, largest step
     - Seconds
     - Points kept
     - Points rejected
     - Iterations
   * - N = 5 (band 5, 0.823 V), 40 ps
     - 139.2
     - 1335
     - 552
     - 20117
   * - N = 5, 25 ps
     - 59.9
     - 1333
     - 207
     - 9151
   * - N = 5, 20 ps
     - 70.1
     - 1572
     - 152
     - 9554
   * - N = 5, 12.5 ps
     - 78.8
     - 2426
     - 0
     - 11741
   * - N = 8 (band 0, 0.945 V), 40 ps
     - 142.8
     - 1591
     - 683
     - 21269
   * - N = 8, 25 ps
     - 75.7
     - 1426
     - 354
     - 10503
   * - N = 8, 20 ps
     - 71.3
     - 1608
     - 184
     - 10040
   * - N = 8, 12.5 ps
     - 84.6
     - 2438
     - 0
     - 12414

Fix
~~~

- Reach probe: the spacing, lanes, loop and inlock benches first run band 0 at 1.2 V, the top of
  the control range and the fastest setting inside it, in one short run. A ring more than 2 % short of 800 MHz there (3 % for the lanes bench, its own bus
  tolerance) stops the bench with no figure before any other run. The lanes, loop and inlock
  benches use the 20 ns band probe, and the spacing bench its own 18 ns probe with the sample's
  mismatch and the lane loads. The probe costs 0.3 to 0.4 minutes at ff.
- The lanes bench's lane runs are held to 25 ps steps, the N = 8 value, so N = 8 is unchanged.

The drift bench prints its margin at every corner (-17.74, -29.19 and -3.56 % at tt, ss and ff
in the 33a8a85 run), so it has no probe.

The probe is stricter than the checks it comes before. A ring that reaches 800 MHz only above
1.2 V now stops at the probe, where before the spacing bench went on up to 1.3 V and the lanes
bench to whatever vctrl its secant gave. Such a lock point lies outside the range in which the
pump's currents match, and the loop could not hold it.

We ran each changed bench on one core of its own with ``taskset -c 6 signoff sim
signoff/pll.toml BENCH --corner C`` (core 7 for the loop bench at ff), at tt and ss with commit
a01ed39 and at ff with commit 1651084. Minutes before are the run folders of the 33a8a85 run, in
which eight runs shared the machine. The machine was shared with other work here too, and the same run varied by up to a third: the inlock bench at ff took 17.39 and 19.26
minutes in two runs, and its band run 2.07 and 2.79.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt before / after
     - ss before / after
     - ff before / after
   * - lanes
     - 7.23 / 0.31
     - 6.02 / 0.35
     - 31.60 / 19.24
   * - loop
     - 6.06 / 0.42
     - 5.90 / 0.28
     - 14.33 / 14.38
   * - inlock
     - 3.52 / 0.39
     - 3.19 / 0.36
     - 20.45 / 17.39, 19.26
   * - spacing, each of 20 samples
     - 1.34 to 1.62 / 0.34
     -
     -

At tt and ss every one of these benches now stops at the probe: band 0 runs at 745.4 MHz at tt
and 614.8 MHz at ss, and the two spacing samples run at 745.0 and 734.8 MHz. None of them printed
a figure there before. At ff the loop and inlock benches print the same lines as in the 33a8a85
run. The lanes bench prints the same N = 8 figures, and the smallest N = 5 pulse moves from 0.3807
to 0.3791 T with the shorter step, against a limit of at least 0.35 T. The same N = 5 deck at
12.5 ps steps gave 0.3806 T, so the reading moves by up to 0.0016 T with the step, and 25 ps
gives the lowest of the three. We kept 25 ps, the fastest step in the table above.

From these runs we estimate about 222 bench minutes for a whole CI run, against 285 in the
33a8a85 run and a budget of 180. pll.toml's rows fall from 271.4 to about 208.5 minutes, and the
faults and ring.toml are unchanged. The estimate keeps each ff run at its minutes in the 33a8a85
run plus the probe, less 12.0 minutes for the N = 5 lane run, and counts 0.34 minutes for each
spacing sample. It is an estimate from single-bench runs, not a CI run. Runs over 12 minutes
remain, all at ff: inlock about 20.8, lanes about 20.0, model 14.7, loop about 14.7 and ring 12.5.

What is left
~~~~~~~~~~~~

- The model bench at tt and ss (11.0 and 9.6 minutes) still sweeps the ring before it finds no
  lock point. The same probe would save about 20 bench minutes there.
- The inlock bench at ff spends 11.5 to 12.4 minutes in its whole-deck run of ten cycles. That run
  rejects no time point at 12.5 ps steps (the first 30 ns took 187 s, 2451 points, 4.9 iterations
  a point), so the step is no lever, and the four transistor selectors remain the largest share
  of its devices.
- The lanes bench at ff still runs over 12 minutes, because each of its lane runs holds the
  extracted ring for 130 lane periods (6.7 and 9.4 minutes).
- The loop bench's settling run is held by its step, not by rejected points: its first 400 ns
  at ff took 26.0 s at 20 ps steps and 49.5 s at 10 ps.
- The spur bench at tt and ss (2.8 and 2.6 minutes) still runs its band search and ring step
  before it finds the lock point outside the control range.
- The loop, model and ring benches at ff run 12.5 to 15 minutes. Their ring sweeps and band runs
  use the shared ring deck, whose step also sets the model bench's figures.

Fifth round: the same benches over budget
-----------------------------------------

The clean-clone CI run of 1f504d5 used 182.6 user CPU minutes. Three later clean-clone runs, with
the same benches and circuits and the same figures in every row, used more: 266.7 (8bfed1e, eight
cores), 278.2 (90f0d7d, eight cores) and 312.7 (90f0d7d held to two cores with ``taskset -c
0,1``, 175.6 minutes against CI's 120). Results notes, Run time, gives each run's bench minutes.

Cause
~~~~~

Not found. The benches did not change, and ngspice runs each deck with one thread. The growth is
uneven. Between the run of 1f504d5 and the eight-core run of 90f0d7d, the drift bench went from
19.1 to 38.6 bench minutes (50.9 on two cores), while the ring bench went only from 38.6 to 43.2.
The pump bench at tt took 2.6 CPU minutes run alone on the idle machine, against about 2.9 a
corner inside the eight-core run of 8bfed1e, so sharing the machine explains little of it.

Fix
~~~

None yet. The budget is missed, and pending row ci-bench-time holds these runs. The levers
listed above are still open, and the drift bench's time needs explaining first.
