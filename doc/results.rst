Results
=======

Every figure below comes from one whole run of ``bash .ci/run`` (which runs ``make check`` and so
``signoff run signoff/pll.toml``) on a clean clone of commit ac2859d, on eight cores, which ended
SIGNOFF OPEN with every failure on the pending list and both faults caught. All are on the
schematic with estimated wire loads (spice/wires.spice), at the three corners of the locked
limits: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V,
-40 C, low). Nothing is extracted. Rows marked model come from the loop model fitted to block runs
of the same corner in the same bench. An earlier run of commit 825ad1c, whose ring bench failed on
a too short locate run for its 500 MHz kick and whose drift bench at ss had too short runs, gave
the same figures for every other bench.

Rows not met or not built
-------------------------

- drift_margin (project row): missed at every corner since the ring's redesign (note on band
  drift after the redesign).
- model_agreement at ss: 72.43 %. The settling run at ss starts in band 1 at 770 MHz (vmid), 3.8%
  under 800 MHz, slips reference cycles during the pull-in and enters the lock window after about
  220 cycles; the model slips a different number of times. At tt and ff the model follows within
  0.93 and 4.67 %.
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
     - 0.3927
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
     - 61.04
     - 57.28
     - 57.48
     - at least 50
   * - cold start to lock (us, model with the control logic)
     - 5.85
     - 4.55
     - 5.39
     - at most 8
   * - loss of reference flagged (reference periods, model)
     - 11.91
     - 11.37
     - 12.39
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
     - 0.92
     - 0.94
     - 0.74
     - at most 5
   * - cycles held in lock at the end of the settling run (loop)
     - 127
     - 58
     - 179
     - at least 20
   * - settling run, model against the run (%, loop)
     - 0.93
     - 72.43
     - 4.67
     - at most 20
   * - whole deck in lock, model against the deck (%, inlock)
     - 5.64
     - 3.83
     - 2.60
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
     - 11.02
     -
     -
     - at most 12 at tt
   * - failed checks of the logic bench (logic, no corner)
     - 0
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
transistor ring of the same run (a cubic over vctrl 0.4 to 1.3 V at the preset band), and the
bias, detector, pump and filter are transistors. The loop starts with vctrl preset at vmid, where
the sequencer closes the loop at every corner, and fb 500 ps behind the reference, and runs 280
reference cycles. The preset bands were 2 at tt, 1 at ss and 4 at ff, within 4% of 800 MHz at
vmid. The runs ended at -3.52, +9.54 and -2.63 ps with 127, 58 and 179 cycles held.

Bench inlock runs the whole transistor deck, four lanes enabled with 50 fF each, started at the
vctrl that gives 800 MHz on a deck of ring, buffers and divider, for ten reference cycles with the
reference 300 ps ahead of fb and then 300 ps behind it. Power is the whole deck's supply current
in lock; it is held at tt, and was 9.75 mW at ss and 12.96 mW at ff. The redesigned ring, its V2I
and buffers took the power at tt from 5.85 to 11.02 mW.

The model bench's pump current is 20.5, 17.5 and 24.4 uA, its crossover at N = 8, 800 MHz 1.96,
1.26 and 2.48 MHz, and the ring lag it measures 2.70, 3.44 and 1.95 ns at tt, ss and ff.

Control logic
-------------

The logic bench (cocotb in Icarus around the loop model, on the fits in tests/cases) ran 706
checks in 12 cases with no failure and no unknown output after reset.

Run time
--------

The whole CI run of ac2859d took 38 minutes. make check printed these bench times (wall time of
each run, with up to eight runs sharing the eight cores):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - tt, ss, ff
   * - inlock
     - 3
     - 51.7
     - 16.0, 13.8, 21.8
   * - lanes
     - 3
     - 27.8
     - 8.6, 7.2, 12.1
   * - loop
     - 3
     - 22.4
     - 7.5, 7.3, 7.6
   * - spacing
     - 20
     - 21.1
     - 1.2 at most a sample
   * - drift
     - 3
     - 16.4
     - 5.5, 5.3, 5.6
   * - model
     - 3
     - 14.4
     - 4.7, 4.4, 5.3
   * - ring
     - 3
     - 14.4
     - 4.8, 4.6, 5.1
   * - selector
     - 3
     - 11.8
     - 3.7, 3.8, 4.3
   * - pump
     - 3
     - 6.4
     - 2.2, 1.9, 2.2
   * - lockwin
     - 3
     - 5.4
     - 1.9, 1.9, 1.7
   * - logic, preset
     - 4
     - 2.2
     -
   * - faults (model at tt with the quarter mirror, logic with the counter at 64)
     - 2
     - 5.5
     - 4.4 and 1.1

The sum is 200 minutes against the 180 aimed at, and the inlock bench at tt, ss and ff (16.0, 13.8
and 21.8 minutes) and the lanes bench at ff (12.1) run over the 12 minutes aimed at for one run
(pending row ci-bench-time). Against the 79 minutes and 488 bench minutes of the run of a3c72e9,
the faster V2I cut the ring, model, drift and spacing runs, and the settling run went from 360
to 280 cycles. The inlock bench's two whole-deck runs of ten reference cycles take 5 to 9 minutes
each, and its rows read both at every corner.
