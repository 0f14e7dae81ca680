Selector and lanes benches longer than their moves need
=======================================================

A CI machine with two cores needs the signoff bench sum under 180 minutes and no bench run over
12 minutes. In the baseline signoff run of commit 25201da, on the eight-core machine with four
benches running at once, the lanes bench took 8.39, 7.06 and 12.12 minutes at tt, ss and ff and
the selector bench 4.74, 4.65 and 5.30. The selector deck waited 7.3 lane periods between step
toggles, 8 periods from en to the first toggle, 10.3 periods parked and 10 after the restart.
The lanes bench swept all eight bands at vmid to pick two.

Synchroniser latency
--------------------

A step toggle passes two flops clocked on the lane's falling edge before the request reaches the
shift clock, and the next-phase register loads on the following lane rising edge. The enables
then sample the register at their taps' falling edges, so the lane's next rise is on the new
tap. A toggle while the lane is high, ahead of the fall by the first flop's setup, lands on the
third lane rise after it; any other toggle lands on the fourth. The en synchroniser has two flops
on phase 0 and one on phase 4 ahead of the enables, so it starts the lane about 2.5 periods after
the first phase 0 fall that follows en, and stops it about two periods after that fall.

We read every move of the baseline runs of both benches and of the runs below at every corner:

.. list-table::
   :header-rows: 1

   * - Run
     - Latest landing rise
     - en rise to first lane rise, T
     - en fall to last lane fall, T
     - restart to first lane rise, T
   * - selector, tt, ss, ff
     - 4
     - 3.32 to 3.51
     - 2.45 to 2.68
     - 3.52 to 3.81
   * - lanes, N = 8, tt, ss, ff
     - 4
     - 2.99 to 3.72
     - 2.28 to 2.96
     - 2.91 to 3.34
   * - lanes, N = 5, tt, ss, ff
     - 4
     - 3.29 to 3.61
     - 2.28 to 2.60
     - 3.37 to 3.67

Every move landed on the third or the fourth rise, the third only when its toggle came within
about 0.35 T after a lane rise, as the circuit gives.

Schedule
--------

A move window must hold six rises, so that the three last rises, which the move check reads,
sit on the new tap even when the move lands on the fourth. A move to the later phase adds T/9 to one period, and the ring-driven
bus may run 3 % slow, so the toggles are 6.3 periods apart in both benches, with about 0.2 T of
margin in the selector bench. The lanes bench already had that spacing, and the selector bench
had one period more. The selector deck keeps its 100 steps a period. The move check itself (six rises, three settled, a quarter step of
tolerance) is unchanged.

The stop latency of at most 3.0 periods left a bound of five periods on it with two periods of
slack. The bound (SYNC_PERIODS) is now four periods, and a lane still running four periods after
en falls is counted as a parked edge. Both benches now use the same spans around it:

- first toggle 6 periods after en in the selector bench and 6.5 in the lanes bench (8 and 8.5
  before), at least two periods after the latest start. The extra half period keeps the lanes
  bench's toggles at their old places in the lane cycle.
- restart 5.4 periods after en falls (10.3 in the selector bench before), so a lane that has not
  stopped by the bound shows at least one rising edge before the restart.
- end of the run 6 periods after the restart (10 and 7 before), more than two lane periods after
  the latest start seen.

The lanes bench finds its bands by a binary search at vmid, as the control logic does, with a
band probed for one N not run again for the other. The search ends holding the two bands that
bracket each target, and the nearer of them wins with ties to the faster band, which is the band
that the full sweep gave. It runs five or six 14 ns probes instead of eight, and picked the same
bands with the same frequencies at every corner.

Results
-------

All figures are on the schematic. The before figures come from the baseline run, the after
figures from ``signoff sim signoff/pll.toml BENCH --corner C --out build/sim_BENCH_C`` at this
change.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - selector min_pulse_t, T
     - 0.3841
     - 0.3841
     - 0.3747
     - 0.3747
     - 0.3948
     - 0.3948
   * - lanes min_pulse_t_n8, T
     - 0.4017
     - 0.4014
     - 0.4026
     - 0.4017
     - 0.4031
     - 0.4026
   * - lanes min_pulse_t_n5, T
     - 0.4003
     - 0.3977
     - 0.4120
     - 0.4131
     - 0.3927
     - 0.3926
   * - lanes min_pulse_t, T
     - 0.4003
     - 0.3977
     - 0.4026
     - 0.4017
     - 0.3927
     - 0.3926

bad_moves, start_phase and park_edges stayed 0 in every run of both benches. The selector
bench's toggles keep their places in the lane cycle, and its figures did not move. In the lanes
bench the shortest pulse is always a low time shortened by a move to the earlier phase, and the
nine such times of a run spread over 0.005 to 0.008 T. At tt, N = 5 the shortest moved from the move after
toggle 17 (0.4003 T) to the one after toggle 10 (0.3977 T). At the solver's default tolerance a
lane high time at N = 5 moves by up to 10 ps (0.005 T) against a run at trtol = 2 (first 40 ns of
the tt deck), so these shifts are of the size of the solver's own error.

Times are minutes from the deck and log times, and the before runs shared the machine with the
rest of the baseline run while the after runs shared it with other ngspice jobs. The saved time
points show what the schedule saves by itself.

.. list-table::
   :header-rows: 1

   * - Run
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - selector bench
     - 4.74
     - 4.15
     - 4.65
     - 3.59
     - 5.30
     - 3.78
   * - selector time points
     - 33160
     - 27435
     - 33160
     - 27435
     - 34635
     - 28650
   * - lanes bench
     - 8.39
     - 6.81
     - 7.06
     - 5.26
     - 12.12
     - 10.18
   * - lanes band runs
     - 0.59
     - 0.44
     - 0.56
     - 0.30
     - 0.74
     - 0.36
   * - lanes N = 8 run
     - 3.15
     - 2.76
     - 2.61
     - 2.09
     - 4.77
     - 4.42
   * - lanes N = 5 run
     - 4.20
     - 3.20
     - 3.40
     - 2.48
     - 6.09
     - 4.98
   * - lanes N = 8 time points
     - 7570
     - 7413
     - 7101
     - 6951
     - 8972
     - 8797
   * - lanes N = 5 time points
     - 10119
     - 9919
     - 8238
     - 8046
     - 11987
     - 11788

The selector deck is 138.8 periods long instead of 167.7 and saves 17 % of its time points. The
lane runs are 135.3 periods instead of 138.3 and save 2 %. Most of what the lane runs gained in
minutes came from a lighter machine, so on the baseline's load the lanes bench at ff would still
take about 11.5 minutes.

The N = 5 lane run
------------------

The N = 5 run took 1.27 to 1.33 times the N = 8 run although both are scheduled in lane periods.
The solver's step does not follow the period. After each of the nine phase edges of a period the
truncation-error control holds the step at 20 to 30 ps while the ring, buffer and bus edges
settle, whatever the period, so 40 ns of either deck takes about the same number of time points
(1906 and 2014 at tt, 2379 and 2712 at ff), and the ring and buffers without the selectors take
at least as many. At N = 8 the max step of T/50 (25 ps) is near that step, and at ss 97 % of the steps sit
at it. At N = 5 the max step is 40 ps, so the run takes 59 to 86 steps a period against 51 to 65
at N = 8, and 22 to 28 % of its attempted steps are rejected where a long step runs into the next
phase edge. The run costs by its length in nanoseconds, which is 1.6 times that of N = 8.

What was tried, on the lane decks with the first toggle 6 periods after en:

- trtol = 14 instead of 7 brought both runs to about T/50 a step. It saved a third of the N = 5
  run at tt and a quarter at ss, and moved min_pulse_t by at most 0.0017 T. At ff, N = 5 it
  raised the Newton iterations from 5.7 to 14.5 a time point (first 40 ns), and the whole run
  was stopped after 12 minutes against 5.3 at trtol 7. It was dropped.
- A max step of 25 ps at N = 5 cut the rejected steps, and saved 10 % of the iterations over the
  first 60 ns at tt and nothing at ff. It was left out.

So the N = 5 run is cut only by the shorter schedule, which saves 1.6 times as many nanoseconds
there as at N = 8. Nothing left in these two benches brings a large cut without changing the
move check. The next lever would be two settled rises a move instead of three, at 5.3 periods
between toggles, about 13 % of each lane run. The selector's latency does not call for that
change, so the check stays as it is.

Runs: the baseline signoff run of commit 25201da (logs and waveforms read for the latency);
``signoff sim signoff/pll.toml selector`` and ``lanes`` at tt, ss and ff after the change; the
lane decks built by the bench from the baseline's bands and vctrl, run by hand in ngspice with
``rusage all`` at trtol 7, 14 and 2 and at several max steps (schematic).
