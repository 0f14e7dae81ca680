Results
=======

Every figure below comes from one whole run of ``bash .ci/run`` (which runs ``make check`` and so
``signoff run`` of both configurations) on a clean clone of commit 5bf283f, held to five cores of the
eight-core machine while three make loop runs used the other three. Every bench that holds the ring
simulates the drawn ring's extraction (Magic, capacitance only) with its bias and phase buffers,
and the other blocks run as schematics with the wire estimate of spice/wires.spice. The corners are
those of the locked limits: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high)
and ff (1.89 V, -40 C, low). Rows of the model bench come from the loop model fitted to block runs
of the same corner in the same bench. That run's make check stopped at a
mis-spaced key in the pending list. The clean-clone CI run of commit 420e26b (the same benches,
with the spacing samples stopping at a probe and the key mended), held to seven cores, passed:
it ended SIGNOFF OPEN for both configurations with every failed item on the pending list, and it
gave the same figures as the run of 5bf283f in every row of pll.toml. ring.toml's figures below
come from it.

The latest clean-clone CI run, of commit 1f504d5 on the shared eight-core machine, passed in
35.1 minutes with 182.6 user CPU minutes and 198.6 bench minutes, both configurations SIGNOFF
OPEN with every failed item on the pending list. Its figures differ from those below only where
the pump's up-side switches were widened (corner crossings, below), the V2I's Mib went to two
fingers (note on the V2I and bias noise) and the lanes bench took 25 ps steps. At ff: phase
margin 56.72 deg, crossover 1.961 MHz, cold lock 5.805 us, settling-run model agreement 2.07 %,
deck model agreement 1.27 %, deck power 14.005 mW, lane pulse 0.3812 T, spur -94.40 dBc, pump
balance -3.46, -4.51 and -1.53 ps and gain error 7.1, 9.0 and 9.4 % at tt, ss and ff, and the
ring-alone bench's band 0 at 1.2 V 932.77 MHz and spacing_drawn 0.305 ps. f_min, token_decay_low
and the preset rows moved in their last printed digit (f_min 220.30 and 314.26 MHz at ss and ff),
every other row figure is the same to the printed digit, and no row changed its verdict.

The clean-clone CI run of commit 8bfed1e, whose benches and circuits are those of 1f504d5, printed
the same figure in every row to the printed digit, and the datasheet is generated from it. It and
two runs of commit 90f0d7d missed the CI time budget (Run time, below).

The column Before is the clean-clone run of commit dadbcd3, the same benches on the schematic ring
with its wire estimate, so that column shows what the drawing costs. A figure in parentheses was
printed by its bench at a corner where the row was not judged, because the bench stopped later on
the lock point at 800 MHz; -- is a figure that was not measured.

Rows missed or not measured
---------------------------

- The extracted ring reaches 745.6 MHz at tt and 614.7 MHz at ss in band 0 at 1.2 V (f_max), so
  no band holds 800 MHz inside the control range there. Every row taken at the 800 MHz lock point
  is not measured at tt and ss: the spacing samples, the lanes, the spur, the loop model's margin,
  cold start, loss of reference and relock, the settling run and the inlock run. At ff the
  extracted ring holds 800 MHz in band 0 near 0.95 V and every such row is met. The stage and its
  tile have been worked on for speed over many recorded attempts (layout notes, Attempts on the
  speed target; note on the stage speed at ss), and the item stands in signoff/pending
  (review3-32).
- bandwidth is held at tt, so it is not measured on the extracted ring. At ff the crossover at
  N = 8 is 1.960 MHz against 2.475 MHz before. Kvco/f of the extracted ring over band 0's upper
  half at tt is 0.57 per V, inside the 0.50 to 0.61 per V of the schematic's bands near 800 MHz,
  so the loop filter and pump were left as they are.
- power: not met at tt. No band reaches 800 MHz there, and the whole deck near 800 MHz, out of
  lock, took 13.58 mW against 12 (make loop). That run is in the loop record (Runs on the
  extracted ring), where the schematic ring took 10.98 mW in lock. At ff the whole deck takes
  13.98 mW in lock against 12.89 mW on the schematic, about 1.1 mW for the extracted wiring.
- drift_margin is missed at every corner (-17.74, -29.19 and -3.56 %), and further on the
  extracted ring than on the schematic, because the 800 MHz target lies above band 0 at the cold
  end (note on band drift after the redesign).
- jitter: missed at ss, 13.92 ps rms at N = 5 against 10 (estimate by hand, make jitter at
  commit 7cd1696); not estimated in CI. The model bench stops before its fit at ss, and N = 7 and
  8 have no lock point there. The same estimate on the extracted ring gives 10.40 ps at N = 6 at
  ss and 11.20 ps at N = 8 at ff, most of it from the V2I and bias (jitter notes; note on the V2I
  and bias noise).
- The pump fault aims at bandwidth, which is not measured at tt without the fault, so it cannot
  be shown caught (pll:faults:pump_quarter_mirror). For the same reason signoff cannot show the
  wrap-around phase-line fault caught while spacing_drawn is not measured at tt and ss
  (ring:faults:wraparound_long). The two other faults are caught: the preset drive without its
  PMOS half fails preset_high (98.1 to 291.2 mV against 10), and the loss-of-reference counter
  fault fails the logic bench (36 failed checks).

Rows of signoff/pll.toml
------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Limit
     - Before (tt / ss / ff)
   * - f_min (MHz)
     - 249.97
     - 220.29
     - 314.27
     - at most 500
     - 342.13 / 300.19 / 424.01
   * - f_max (MHz)
     - 745.59
     - 614.69
     - 934.16
     - at least 800
     - 1232.39 / 1008.5 / 1551.12
   * - band_overlap (%)
     - 80.85
     - 75.68
     - 84.02
     - at least 25
     - 68.55 / 58.33 / 74.94
   * - spacing (ps)
     - --
     - --
     - --
     - at most 12
     - 11.022 / -- / --
   * - spacing_stretch (ps)
     - --
     - --
     - --
     - at most 6
     - 11.022 / -- / --
   * - lane_pulse (T)
     - --
     - --
     - (0.3807)
     - at least 0.35
     - 0.3977 / 0.4017 / 0.3926
   * - ref_spur (dBc)
     - --
     - --
     - (-103.46)
     - at most -35
     - -104.1 / -102.64 / -108.23
   * - phase_margin (deg)
     - --
     - --
     - (56.7)
     - at least 50
     - 61.05 / 57.28 / 57.48
   * - cold_lock (us)
     - --
     - --
     - (5.795)
     - at most 8
     - 5.155 / 5.854 / 6.155
   * - lor_flag (reference periods)
     - --
     - --
     - (11.93)
     - at most 16
     - 11.85 / 11.28 / 12.35
   * - lor_runts
     - --
     - --
     - (0)
     - at most 0
     - 0 / 0 / 0
   * - lor_parked
     - --
     - --
     - (4)
     - at least 4
     - 4 / 4 / 4
   * - relock (us)
     - --
     - --
     - (1.379)
     - at most 5
     - 1.719 / 1.879 / 1.459
   * - jitter (ps rms)
     - 
     - --
     - 
     - at most 10
     - n/a / -- / n/a
   * - jitter_stretch (ps rms)
     - 
     - --
     - 
     - at most 7
     - n/a / -- / n/a
   * - lock_tt
     - --
     - 
     - 
     - at least 20
     - 107 / n/a / n/a
   * - lock_corners
     - --
     - --
     - (133)
     - at least 20
     - 107 / 37 / 158
   * - model_agreement (%)
     - --
     - --
     - (1.61)
     - at most 20
     - 1.22 / 5.38 / 1.13
   * - model_agreement_deck (%)
     - --
     - --
     - (1.11)
     - at most 20
     - 0.75 / 0.47 / 1.14
   * - inlock_count
     - --
     - --
     - (0)
     - at most 0
     - 0 / 0 / 0
   * - inlock_correction
     - --
     - --
     - (0)
     - at most 0
     - 0 / 0 / 0
   * - power (mW)
     - --
     - 
     - 
     - at most 12
     - 10.955 / n/a / n/a
   * - logic_bench
     - 0
     - 
     - 
     - at most 0
     - 0 / n/a / n/a
   * - logic_reset
     - 0
     - 
     - 
     - at most 0
     - 0 / n/a / n/a
   * - route
     - 0
     - 
     - 
     - at most 0
     - 0 / n/a / n/a
   * - setup_slack (ns)
     - 0.27
     - 
     - 
     - at least 0
     - 0.27 / n/a / n/a
   * - hold_slack (ns)
     - 0.11
     - 
     - 
     - at least 0
     - 0.11 / n/a / n/a
   * - token_decay (ns)
     - --
     - --
     - (1.117)
     - at most 100
     - 1.029 / 0.87 / 1.117
   * - token_decay_low (ns)
     - 1.813
     - 1.627
     - 1.86
     - at most 100
     - 1.764 / 1.534 / 2.143
   * - pump_balance (ps)
     - -2.36
     - 8.57
     - -1.37
     - at least -10, at most 10
     - -2.36 / 8.57 / -1.37
   * - pump_gain (%)
     - 8.4
     - 9.1
     - 10.3
     - at most 20
     - 8.4 / 9.1 / 10.3
   * - bandwidth (MHz)
     - --
     - 
     - 
     - at least 1.6, at most 2.4
     - 1.961 / n/a / n/a
   * - inlock_lockwin
     - --
     - --
     - (0)
     - at most 0
     - 0 / 0 / 0
   * - lockwin_lead
     - 0
     - 0
     - 0
     - at most 0
     - 0 / 0 / 0
   * - lockwin_lag
     - 0
     - 0
     - 0
     - at most 0
     - 0 / 0 / 0
   * - lockwin_aligned
     - 1
     - 1
     - 1
     - at least 1
     - 1 / 1 / 1
   * - lockwin_lead_inside
     - 1
     - 1
     - 1
     - at least 1
     - 1 / 1 / 1
   * - lockwin_lead_outside
     - 0
     - 0
     - 0
     - at most 0
     - 0 / 0 / 0
   * - lockwin_lag_inside
     - 1
     - 1
     - 1
     - at least 1
     - 1 / 1 / 1
   * - lockwin_lag_outside
     - 0
     - 0
     - 0
     - at most 0
     - 0 / 0 / 0
   * - preset_low (mV)
     - 2.13577
     - 3.74186
     - 1.55757
     - at most 10
     - 2.13577 / 3.74186 / 1.55757
   * - preset_high (mV)
     - 2.79711
     - 4.52827
     - 2.02173
     - at most 10
     - 2.79711 / 4.52827 / 2.02173
   * - selector_moves
     - 0
     - 0
     - 0
     - at most 0
     - 0 / 0 / 0
   * - selector_start
     - 0
     - 0
     - 0
     - at least 0, at most 0
     - 0 / 0 / 0
   * - selector_parked
     - 0
     - 0
     - 0
     - at most 0
     - 0 / 0 / 0
   * - selector_pulse (T)
     - 0.3841
     - 0.3747
     - 0.3948
     - at least 0.35
     - 0.3841 / 0.3747 / 0.3948
   * - drift_margin (%)
     - -17.74
     - -29.19
     - -3.56
     - at least 0
     - -4.42 / -11.98 / -6.19
   * - lanes_moves
     - --
     - --
     - (0)
     - at most 0
     - 0 / 0 / 0
   * - lanes_start
     - --
     - --
     - (0)
     - at least 0, at most 0
     - 0 / 0 / 0
   * - lanes_parked
     - --
     - --
     - (0)
     - at most 0
     - 0 / 0 / 0

Nothing in the blocks changed between the two runs. The rows that do not hold the ring (pump,
lockwin, preset, selector, logic and flow) therefore read the same, and the ring-holding rows
moved by the extracted wiring alone. f_min and band_overlap stay met with margin: band 7 at 0.5 V
runs at 220 to 314 MHz, and the bands overlap by 75.7 % or more.

The drawn ring on its own
-------------------------

The run of 420e26b gave zero DRC errors, an LVS match and the figures below from the ring-alone
bench (``signoff run signoff/ring.toml`` in the clone of 5bf283f gave the same): the extracted ring with its nine buffers,
the bias and buffers from their schematics, and the schematic ring beside it for the speed ratio.
They are the figures of the signoff run of commit b0238b7 to the printed digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Target
   * - band 0 at 1.2 V (MHz)
     - 744.80
     - 614.58
     - 933.65
     - at least 880 at ss
   * - band 7 at 0.5 V (MHz)
     - 254.04
     - 223.34
     - 313.14
     - at most 450 at ff
   * - extracted over schematic, band 0 at 1.2 V
     - 0.5224
     - 0.5307
     - 0.5158
     -
   * - phase-node wiring, smallest and spread (fF)
     - 69.626, 0.010
     - 69.626, 0.010
     - 69.626, 0.010
     - spread about 0.1
   * - step error without mismatch at the band and vctrl nearest 800 MHz (ps)
     - 0.291 (757.0 MHz)
     - 0.465 (627.7 MHz)
     - 0.306 (801.1 MHz)
     - at most 0.5
   * - spacing_drawn (ps)
     - --
     - --
     - 0.306
     - at most 12

``make layout`` on a clean clone of commit 420e26b (one core, 10.4 minutes) drew the ring, passed
DRC, LVS and extraction (30430 um2), and then ran the settling run and the inlock bench at tt on
the extracted ring. Both stopped at the band search (band 0 does not reach 800 MHz), so make
layout ended with an error, as it must while those rows are missed.

spacing_drawn is taken at 800 MHz, which the extracted ring reaches only at ff
(ring:spec:spacing_drawn), and the wrap-around fault cannot be shown caught while the row is not
measured at tt and ss (ring:faults:wraparound_long).

Charlie model on the extracted ring
-----------------------------------

``make ring`` prints the period that the Charlie model predicts beside every point of its sweep
(eight bands at vctrl 0.5, 0.85 and 1.2 V). The model's stage delays come from decks of one
schematic stage, driven by stages and loaded as in the ring with the wire estimate, because the
extraction holds the ring as one netlist with no stage of its own. Against the extracted ring the
error therefore holds the extracted wiring as well as the model's own error, which was -10.22 to
+1.65 % on the schematic ring (ring token notes, Charlie model). We ran ``make ring CORNER=tt``,
``CORNER=ss`` and ``CORNER=ff`` with the benches of commit a439845, tt at that commit and ss and ff
with the datasheet generator committed on top of it, which changes no bench. Each ran on one shared
core (14.7, 14.5 and 18.0 CPU minutes) on the ring that make extract gave. Their f_min, f_max,
band_overlap and token decays equal those of the clean-clone CI run of commit 33a8a85 to the
printed digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - charlie_error_pct (%)
     - Error over the sweep (%)
     - Band 0 at 0.5 / 0.85 / 1.2 V (%)
     - Run
   * - tt
     - -45.37
     - -45.37 to -25.61
     - -45.37 / -42.94 / -39.99
     - make ring CORNER=tt, benches of commit a439845, extracted ring
   * - ss
     - -43.15
     - -43.15 to -23.70
     - -43.15 / -41.05 / -38.85
     - make ring CORNER=ss, benches of commit a439845, extracted ring
   * - ff
     - -46.70
     - -46.70 to -28.05
     - -46.70 / -44.21 / -40.92
     - make ring CORNER=ff, benches of commit a439845, extracted ring

The model runs 24 to 47 % short of the extracted ring at every point, most in band 0 at 0.5 V and
least in band 7 at 1.2 V. The slow bands carry more band capacitance, so the fixed wiring is a
smaller share of their load. In band 0 at 1.2 V the model gives 804.9, 994.8 and 632.4 ps at tt,
ss and ff, within 2 % of the schematic ring with its wire estimate (1232.4, 1008.5 and 1551.1 MHz,
or 811.4, 991.6 and 644.7 ps, in the clean-clone CI run of commit dadbcd3), so nearly all of the
error is the extracted wiring. No row reads the figure, and the specification sets no limit on it.

Closed loop at ff
-----------------

Bench loop is the settling run: the ring and divider are phase-domain stand-ins fitted from the
transistor ring of the same run (a cubic over vctrl 0.4 to 1.3 V in the preset band, worst
residual 1.18 % at ff), read through a first-order lag of the ring lag that the bench's own ring
step measures (1.99 ns at ff), and the bias, detector, pump and filter are transistors. At ff the
extracted ring runs at 727.8 MHz at vmid in band 0, so the loop starts 9 % slow and fb falls
behind by about 1 ns a cycle before vctrl catches up. The run entered the lock definition at
1.270 us and the unlinearised model at 1.280 us, with no slipped cycle, and held lock for 133
cycles before the 250 ps reference step, with a model agreement of 1.61 %.

Bench inlock runs the whole transistor deck once a corner, the ring as extracted, four lanes
enabled with 50 fF each: four aligned cycles, then the reference 300 ps late and three cycles
later 600 ps early. At ff it found band 0 at 0.9457 V for 800 MHz, counted ten fb periods with no
error, drove both steps the right way (C1 moved -0.224 and +0.205 mV), kept the lock window set
in all five readings and took 13.98 mW over the aligned cycles. The model, started at the run's
first error with the frequency error (-0.030 %) and offset (+10.9 ps) fitted on the aligned
cycles, follows it within 1.11 % of the applied offsets.

The model bench's pump current at ff is 24.4 uA and its crossover at N = 8, 800 MHz 1.960 MHz
(2.475 MHz on the schematic ring). Its smallest
phase margin over N and band is 56.70 deg.

Control logic
-------------

The logic bench (cocotb in Icarus around the loop model, on the fits in tests/cases) fails no
check and leaves no output unknown after reset. The flow gives no route violation, 0.27 ns of
setup slack and 0.11 ns of hold slack at the slow and fast Liberty corners with a 5% derate, and
15064 um2 of cell area.

Corner crossings
----------------

Every block's shortest bench ran once by hand at the four crossings of process against supply,
temperature and passives (ss at -40 C, ff at 125 C and 1.71 V, and each process with the
resistors and capacitors of the other), as recorded in the notes Corner crossings. Three misses
stand in signoff/pending: the lock window at ss and -40 C, the extracted ring's speed at ss and
-40 C and at ss with the passives low, and the preset to vlo at ff, 125 C and 1.71 V. The pump's
up source ran out of headroom at ss with the passives low (pump_balance 31.23 ps) and was
mended with wider up-side switches. The pump rows above come from the CI run before that
change. By hand after it, the pump bench gives -3.46, -4.51 and -1.53 ps of balance and 7.1, 9.0
and 9.4 % of gain error at tt, ss and ff (note on the up source out of headroom at 1.2 V with
the resistors low). The reference spur at ff moved from -103.46 to -94.30 dBc with it. At ff
the model bench gave 56.72 deg of phase margin against 56.70, and the inlock bench 1.35 % of
model error against 1.11 % with its other rows unchanged. The loop bench was not rerun on the
mended pump.

Release state
-------------

``signoff run --release`` applies the release bars, under which every open item fails. We ran it
once on each configuration, each in its own clean clone, while other work shared the machine.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Commit
     - Verdict
     - Checks
   * - ring.toml (``-j 1``)
     - a439845
     - SIGNOFF FAIL, exit 1
     - lock, DRC, LVS and extraction pass. spec fails on spacing_drawn, which is measured at ff
       only (0.306 ps), and faults fails because wraparound_long cannot be shown caught while
       spacing_drawn is unmeasured at tt and ss. ring.area_um2 is 30430. The band figures match the
       clean-clone CI run of 420e26b to the printed digit.
   * - pll.toml (``-j 4``)
     - dd2967f
     - SIGNOFF FAIL, exit 1
     - lock passes. spec passes 23 of its 48 items: f_max is missed and the rows at the 800 MHz
       lock point give no value at tt and ss, where every such bench now stops at its probe of
       band 0 at 1.2 V (745.4 and 614.8 MHz). faults passes 2 of 3, pump_quarter_mirror being
       the one that cannot be shown caught. spec took 2816 s and faults 505 s.

Both failures are the open items of signoff/pending, and no other item failed. A release is
therefore not cut. The items that stand are those that the ring's speed holds back (review3-32),
drift_margin and jitter, each with its attempts in the notes it names.

Run time
--------

With the extracted ring in every bench that holds the ring, the run of 5bf283f, held to five
cores, took 58.7 minutes, 250.1 minutes of user CPU time and 253.6 bench minutes for pll.toml
(ring.toml was not reached in that run; it ran afterwards in the same clone), against 187.7 bench
minutes for both configurations on the schematic ring (dadbcd3). Its longest run was lanes at ff,
28.1 minutes. The extracted ring holds 633 transistors and 2511 capacitors, and the whole-deck
runs at ff, where the ring reaches 800 MHz, grew: lanes 28.1 against 11.2 minutes and
inlock 17.0 against 11.5 (CPU minutes of the two runs). At tt and ss most ring benches stop early at the band search, but the
20 spacing samples at tt still ran their long run (49.7 bench minutes in all) before finding the
ring at 751 to 760 MHz, and they now stop at a short probe when the secant step lies above the
control range. The budget (200 user CPU minutes, 180 bench minutes, 12 minutes a run) is missed,
and the item stands in signoff/pending (ci-bench-time).

The run of 1f504d5 passed in 35.1 minutes with 182.6 minutes of user CPU time and 198.6 bench
minutes, its longest run lanes at ff at 21.2 minutes. Three later clean-clone runs with the same
benches and circuits missed the budget:

.. list-table::
   :header-rows: 1

   * - Commit, cores
     - Minutes
     - User CPU minutes
     - Bench minutes (pll.toml, ring.toml)
     - Longest run
   * - 8bfed1e, eight
     - 54.1
     - 266.7
     - 268.0 (233.2, 34.8)
     - lanes at ff, 25.6
   * - 90f0d7d, eight
     - 57.6
     - 278.2
     - 279.4 (242.2, 37.2)
     - lanes at ff, 26.8
   * - 90f0d7d, two (``taskset -c 0,1``)
     - 175.6
     - 312.7
     - 314.4 (268.5, 46.0)
     - lanes at ff, 30.1

All three printed the same figure in every row as the run of 1f504d5. The two-core run is over
CI's 120 minutes as well as the budget of 200 user CPU minutes (note on the CI time limit, Fifth
round; pending row ci-bench-time). The pump bench at tt, run alone on the idle machine (make pump
CORNER=tt at commit 8bfed1e), took 2.6 CPU minutes against about 2.9 a corner in the eight-core
run of 8bfed1e.

The run of 420e26b, held to seven cores while a make loop run and make layout used the eighth,
passed in 55.8 minutes with 270.9 minutes of user CPU time and 283.9 bench minutes (pll.toml
265.4, ring.toml 18.4), its longest run lanes at ff at 30.2 minutes. The spacing samples took 34.5
bench minutes instead of 49.7, and the other benches ran longer on the fully loaded machine.

The earlier history follows.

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
