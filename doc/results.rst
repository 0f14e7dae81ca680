Results
=======

Every figure below comes from one whole run of ``bash .ci/run`` (which runs ``make check`` and so
``signoff run signoff/pll.toml``) on a clean clone of commit a3c72e9, on eight cores. All are on
the schematic with estimated wire loads (spice/wires.spice), at the three corners of the locked
limits: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C,
low). Nothing is extracted. Rows marked model come from the loop model fitted to block runs of
the same corner in the same bench. The run ended SIGNOFF OPEN: every failure is on the pending
list, and both faults were caught.

Rows not met or not built
-------------------------

- spacing: 20 mismatch samples at tt, worst 21.69 ps (sample 13), mean 13.62 ps, 5 of 20 within
  the 12 ps row and 3 within the 6 ps stretch row. The three sizing attempts and the area that
  12 ps would need are in the ring token notes and the note on the spacing mismatch budget.
- model_agreement at ss: 2029 %. The settling run at ss starts in band 0 at 721 MHz (vmid), 10%
  under 800 MHz, slips reference cycles during the pull-in and enters the lock window after about
  290 cycles; the model slips a different number of times, so the two end whole periods apart.
  At tt and ff the model follows within 1.80 and 1.65 %.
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
     - 304.6
     - 266.7
     - 359.8
     - at most 500
   * - fastest band at 1.2 V (MHz, ring)
     - 1082.7
     - 884.8
     - 1318.7
     - at least 800
   * - smallest overlap of adjacent bands (%, ring)
     - 81.6
     - 77.1
     - 85.3
     - at least 25
   * - shortest lane pulse, ring-driven, N = 5 and 8 (T, lanes)
     - 0.3928
     - 0.3964
     - 0.3905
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
     - 57.58
     - 59.03
     - 50.73
     - at least 50
   * - cold start to lock (us, model with the control logic)
     - 6.50
     - 7.12
     - 5.47
     - at most 8
   * - loss of reference flagged (reference periods, model)
     - 11.65
     - 11.26
     - 12.09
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
     - 0.76
     - 0.99
     - 0.85
     - at most 5
   * - cycles held in lock at the end of the settling run (loop)
     - 289
     - 64
     - 270
     - at least 20
   * - settling run, model against the run (%, loop)
     - 1.80
     - 2029.08
     - 1.65
     - at most 20
   * - whole deck in lock, model against the deck (%, inlock)
     - 7.12
     - 4.77
     - 4.77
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
     - 5.851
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
     - 1.058
     - 0.974
     - 1.158
     - at most 100
   * - crossover at N = 8, 800 MHz (MHz, model)
     - 1.875
     -
     -
     - 1.6 to 2.4 at tt
   * - skew of zero net charge, worst of three vctrl (ps, pump)
     - -2.19
     - +5.70
     - -1.51
     - within 10
   * - charge slope against pump current, largest error (%, pump)
     - 8.3
     - 9.6
     - 10.2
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
     - 2.79
     - 4.52
     - 2.02
     - at most 10
   * - shortest lane pulse, pulse-driven (T, selector)
     - 0.4087
     - 0.3972
     - 0.4202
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
     - 15.64
     - 3.26
     - 12.64
     - at least 0

The lane rows come from the lanes bench: ring, buffers, the phase bus and one selector driven by
the ring, with the three other lanes as their input devices on every phase line. The selector
bench drives the phases from pulse sources through the real buffers. The lock-window rows come
from the detector and divider at 800 MHz, N = 8; the reset pulse of the detector there is 252 ps at
tt, 329 ps at ss and 192 ps at ff.

Closed loop
-----------

Bench loop is the settling run: the ring and divider are phase-domain stand-ins fitted from the
transistor ring of the same run (a cubic over vctrl 0.4 to 1.3 V at the preset band), and the
bias, detector, pump and filter are transistors. The loop starts with vctrl preset where the
sequencer closes the loop (vmid at every corner in this run; at ss the end-band count at vhi tied
with the count at vmid) and fb 500 ps behind the reference, and runs 360 reference cycles. The preset bands were 0 at tt
(817 MHz at vmid), 0 at ss (721 MHz) and 2 at ff (797 MHz). The runs ended at -4.53, +7.58 and
-2.93 ps with 289, 64 and 270 cycles held.

Bench inlock runs the whole transistor deck, four lanes enabled with 50 fF each, started at the
vctrl that gives 800 MHz on a deck of ring, buffers and divider (within 227, 39 and 119 kHz at tt,
ss and ff), for ten reference cycles with the reference 300 ps ahead of fb and then 300 ps behind
it. Power is the whole deck's supply current in lock; it is held at tt, and was 5.44 mW at ss and
6.87 mW at ff.

The drift margin at ss (3.26 %) is set by 500 MHz picked cold in band 1 (534 MHz at vmid), whose
range at 125 C and 1.89 V starts at 484 MHz.

Control logic
-------------

The logic bench (cocotb in Icarus around the loop model, on the fits in tests/cases) ran 631
checks in 12 cases with no failure and no unknown output after reset.

Run time
--------

The whole CI run took 79 minutes: the spec check 66.1 minutes and the two faults 12. make check
printed these bench times (wall time of each run, with up to eight runs sharing the eight cores):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - tt, ss, ff
   * - inlock
     - 3
     - 86.3
     - 28.6, 25.9, 31.8
   * - loop
     - 3
     - 80.2
     - 25.2, 26.7, 28.3
   * - spacing
     - 20
     - 57.1
     - 2.9 a sample
   * - model
     - 3
     - 56.8
     - 19.3, 17.4, 20.1
   * - lanes
     - 3
     - 54.6
     - 17.6, 16.3, 20.7
   * - drift
     - 3
     - 40.1
     - 15.0, 12.3, 12.8
   * - ring
     - 3
     - 35.0
     - 10.9, 11.4, 12.6
   * - selector
     - 3
     - 28.1
     - 8.7, 9.0, 10.3
   * - pump
     - 3
     - 17.7
     - 6.0, 5.3, 6.4
   * - lockwin
     - 3
     - 14.8
     - 4.9 each
   * - logic, preset
     - 4
     - 4.2
     -
   * - faults (model at tt with the quarter mirror, logic with the counter at 64)
     - 2
     - 13.6
     - 12.0 and 1.6

The sum is 488 minutes. The longest run was the inlock bench at ff (31.8 minutes), which the
scheduler started about 18 minutes into the spec check, because it takes the benches in the
order of the locked rows. Both the sum and the wall time are still over the 240 minutes and the
60 minutes aimed at (pending row ci-bench-time). The note on CI over its time limit gives the
cuts made so far and why the rest is not yet had.
