Control logic
=============

The control logic (pll_ctrl, SystemVerilog in rtl/, one module a file) starts the loop, finds the
band, watches lock and the reference, and moves the four lane selectors to their phases. The
reference clocks the sequencer, the register block and the lane steppers. fb clocks the band
counter and the three fb-domain detectors. Levels cross between the domains through two-flop
synchronisers, and the band count comes back through a toggle handshake. The loss-of-reference
actions are the exception, because they must work with no reference edge. Every flop has an
asynchronous reset from rst_n, released by a synchroniser in its own domain, and there are no
latches (Yosys with read_slang finds none).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - rst_n
     - in
     - Asynchronous reset, active low.
   * - ref_clk
     - in
     - Reference, 100 MHz.
   * - fb, lockwin
     - in
     - Divided clock and lock window from the divider. lockwin is sampled on fb's falling edge.
   * - reg_write, reg_address[1:0], reg_write_data[7:0]
     - in
     - Register write, taken on the reference rising edge while reg_write is high.
   * - reg_read_data[7:0]
     - out
     - Register selected by reg_address, combinational.
   * - band[2:0]
     - out
     - Band code, 0 fastest.
   * - n[1:0]
     - out
     - N = 5 + n.
   * - rst_ring
     - out
     - Ring, divider and selectors held in reset.
   * - cp_hold
     - out
     - Pump currents parked.
   * - cp_preset[1:0]
     - out
     - 00 off, 01 vmid, 10 vlo, 11 vhi.
   * - lane_en[3:0], lane_step[3:0], lane_dir[3:0]
     - out
     - Lane enable, step toggle and direction (1 is the later phase).
   * - lock, lor, lol, cal_fail, band_found
     - out
     - Status, as in the status register.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
   * - 0
     - CONTROL
     - 0 enable, 2:1 N - 5, 3 band override, 6:4 override band
     - enable 0, N = 8, no override
   * - 1
     - TARGETS_LOW
     - 3:0 lane 0 target, 7:4 lane 1 target
     - 0
   * - 2
     - TARGETS_HIGH
     - 3:0 lane 2 target, 7:4 lane 3 target
     - 0
   * - 3
     - STATUS
     - 0 lock, 1 lor, 2 lol, 3 cal_fail, 4 band_found, 7:5 band (only bit 2 is written)
     - 0

A target above 8 is stored as 8. Writing CONTROL with a new N or a new override (on, off, or
another band while on) parks the lanes and restarts from band search. Clearing enable returns to
reset with the ring held, and setting it starts a cold start. The lol bit stays set until a one is
written to it. The lor bit is the fb-domain flag itself, so it reads set with no reference.

Start-up
--------

.. list-table::
   :header-rows: 1

   * - Step
     - Outputs
     - Exit
   * - Bias
     - rst_ring, cp_hold, preset 01
     - 112 reference cycles
   * - Band search
     - cp_hold, preset 01, ring running
     - band found, or calibration failure
   * - End-band count
     - cp_hold, preset 11 for band 0 or 10 for band 7, only when the target lies beyond the band
       at vmid
     - 8 settle and 64 count cycles
   * - Back to vmid
     - cp_hold, preset 01, only when the end-band count was not nearer the target
     - 8 settle cycles
   * - Close
     - preset off, hold off, detectors armed
     - lock
   * - Run
     - lanes enabled
     - loss of lock or of reference

The bias block needs 0.96 us at ss, and the plant's vmid preset then moves vctrl from 0 V, so
the bias step takes 112 cycles rather than the 100 that the bias alone needs.

The search counts fb rising edges while a gate from the reference domain is open: 4 settle and
32 count cycles at band 3, the same at band 1 or 5, then 4 and 64 at the even band of the
bracketing pair and 4 and 64 at its partner. A band is fast enough when its count reaches the
window length. The nearer of the final pair by count wins, ties to the faster band.

A search that ends at band 0 with a count below the window, or at band 7 with a count above it,
has its target beyond that band at vmid. It counts once more with vctrl preset to that end, with
eight settle cycles because the preset takes up to 76 ns, and raises cal_fail only if the target
still lies beyond. With cal_fail the lanes stay parked, cp_hold stays set and vctrl returns to
vmid. Otherwise the loop closes from the end level only if that count came strictly nearer the
window than the band's count at vmid, and else vctrl is preset back to vmid for eight cycles
first. An end band whose count at vmid lies on the near side of the window closes from vmid at
once, because its lock point then lies between vmid and the other end, where a recount can only
come farther.

Note that a preset drives vctrl but reaches C1 only through R. During a recount C1 moves most of
the way to the end level (78 cycles against R C1 of 0.44, 0.59 and 0.33 us at tt, ss and ff in
the fits of tests/cases), and the eight cycles back at vmid return vctrl alone. After every
recount the loop therefore starts with C1 most of the way to the end level, whichever level it
closes from.

The counts set the search's length. A count of W cycles is off by at most one edge, so a probe
misjudges "fast enough" only within 1/W of the target. The first two probes only pick the
bracketing pair, and a band misjudged there is still the nearer of its pair as long as 1/W stays
below half the smallest step between adjacent bands at vmid (7.0% between bands 6 and 7 at ff,
7.5% at tt and 7.8% at ss in the fits of tests/cases). W = 32 gives 3.1% against 3.5%, and
W = 16 would give 6.3%. The final pair's 64 cycles give the count resolution of 2/64 that the
cold and scaled cases allow the band choice.

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
   * - Enable write to the start of bias
     - 2
   * - Bias
     - 112
   * - Band search, four counts, each with a handshake of about six cycles
     - about 232
   * - End-band count with its handshake, when the target lies beyond the band
     - about 78
   * - Back to vmid, when the end-band count was not nearer
     - 8
   * - Lock count after the phase error has settled
     - 32 fb cycles

A count that does not come back within 16 cycles reads as zero. In the cold and scaled cases of
the logic bench the loop closes 3.40 to 3.46 us after enable without a recount and 4.15 to
4.26 us after one, and the pull-in from the close to the lock definition takes 0.55 to 2.64 us
(Results).

Lock is 32 consecutive fb cycles with lockwin set. Loss of lock is four misses in any 32 cycles
(a sliding window), which parks the lanes, sets lol and waits for lock again.

Lock window
-----------

The divider sets lockwin for a cycle when neither detector output rose earlier than the other by
more than the window edge, and both are low again at the falling clock edge one and a half
periods after the fb launch. The flag is taken at that edge and holds until the same edge of the
next cycle, so it is settled at fb's falling edge. Each edge is the difference of two delays in
the divider, so it moves with the corner, and the divider's sampling flip-flops add 10 to 20 ps
of hysteresis. An offset moving out clears the flag at the outer edge, and one moving back sets
it again at the inner edge.

We measured the edges on the schematic at 800 MHz, N = 8, with the detector driving the pump
(``make deck DECK=benches/lockwin_edges.sp CORNER=tt``, and ss and ff, on commit 70aff13, with the
divider's widened fb pull-up). The
deck steps the reference 10 ps a cycle, and each edge is the midpoint of the two offsets between
which the flag changes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference ahead, outer (ps)
     - Reference ahead, inner (ps)
     - Reference behind, outer (ps)
     - Reference behind, inner (ps)
   * - tt
     - 124.0
     - 105.0
     - 105.4
     - 94.9
   * - ss
     - 123.9
     - 104.6
     - 116.3
     - 95.6
   * - ff
     - 104.1
     - 85.3
     - 85.2
     - 64.8

Every edge lies outside the loop's 50 ps lock definition. The lockwin bench holds the flag set
with the reference 55 ps ahead and behind and clear at 155 ps, inside the lowest inner edge
(64.8 ps at ff) and 31 ps outside the highest outer edge. The faster fb edge moved the edges by
up to 10 ps from those measured before it (114.0, 104.2, 116.1 and 95.7 ps at tt).

Loss of reference
-----------------

- During the search, two fb-clocked counters are held clear by the reference, one while it is
  high and one while it is low, so a reference stopped at either level lets one count. Four fb
  edges trip the flag. The fastest probe (band 0 at vhi, N = 5) gives at most two fb edges in half
  a reference period, and the slowest (band 7 at vlo, N = 8, about 34 MHz at ss) trips within
  about 13 reference periods. The flag spoils the count in flight, and the search restarts from
  band 3 once the reference is back and the flag is cleared.
- After the loop has closed, a flop toggled by the reference is sampled on fb's falling edge,
  which lies half a reference period from the toggle in lock at every N. Eight fb cycles without a
  change set the flag. The flag sets cp_hold, lowers every lane_en and sets lor, all as
  combinational gating of the fb-domain flop, so no reference edge is needed. Band and vctrl are
  kept.
- When the reference is back the sequencer sees the flag through its synchroniser, counts four
  reference edges, clears the flag, releases the hold and waits for lock before it enables the
  lanes again.

The second detector is armed only after close, because during the search fb can sit near
50 MHz and alias with the reference toggle.

Lanes
-----

Each lane has a phase code (0 to 8) that follows the selector. The stepper takes the shorter way
round the nine phases toward the target. It sets lane_dir one reference cycle before it toggles
lane_step, and toggles at most every four reference cycles, so dir is held for at least 20 lane
periods after each toggle. Steps are issued only while the lane's enable is on and from three
reference cycles after it rose (at least 15 ring cycles at N = 5), because the selector's step
synchroniser is clocked by the lane itself. The loss-of-reference flag clears that wait at once. A
target written while a lane is parked is reached after the lane restarts. rst_ring clears the
phase codes to 0 and lowers every lane_step.

Verification
------------

The cocotb cases in tb/test_pll_ctrl.py run pll_ctrl in Icarus Verilog 13 with the loop model
(phasering.model.Plant) as plant. tb/plant_adapter.py advances the plant one reference period at
a time, plays the reference, fb and lockwin edges of that period from a buffer in tb/logic_top.sv,
and applies the outputs to the plant at each period boundary. The fb-domain outputs therefore
reach the plant up to one period late. It also models each selector: phase 0 after rst_ring, the
lane running three ring periods after en rises, a step landing three lane periods after its
toggle and counted only while the lane runs, dir held from the toggle to the landing, and a
pulse shortened twice when two moves land within two lane periods.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
   * - reset_outputs
     - No X or Z on any output while reset is asserted and after it is released.
   * - cold
     - Cold start at each corner's fit, N = 5 to 8: lock within 8 us, a band within count
       resolution of the nearest, lock point within 0.55 to 1.15 V, lanes at their targets.
   * - lor
     - Reference stopped for 2 us in lock, three times high and three times low at random phases:
       flag and cp_hold within 16 periods, four lanes held low, vctrl held within 10 mV, relock
       within 5 us, lanes back on their phases.
   * - calibration
     - Bands scaled 0.5 at N = 8 and 2.0 at N = 5: cal_fail, lanes never enabled.
   * - scaled
     - Fit scaled 0.90 to 1.00 in 1% steps at ss N = 8 and ff N = 5: lock where a band reaches
       the target, calibration failure where none does.
   * - target_sweep
     - Target swept in 0.2% steps from band 0 to band 7 at vmid (tt, N = 8), each search
       restarted by a write of N: lock point of the chosen band within 0.55 to 1.15 V.
   * - jitter
     - fb with 20 ps rms jitter for 10,000 cycles in lock: no lor, no lol, lanes kept.
   * - fb_sweep
     - fb swept 45 to 55 MHz by a stand-in during the search: no lor, search ends.
   * - search_lor
     - Reference lost for 1 us during the first and the last probe count: flag within 16 periods,
       a whole search after the return, the right band, lock.
   * - lol
     - vctrl kicked by 0.1 V in lock: lol, lanes parked, relock, lol cleared by a write.
   * - lane_moves
     - The 18 one-phase moves on all four lanes, each once and the right way, with no lost step,
       protocol error or shortened pulse.
   * - parked_target
     - Targets written while a write of N has the lanes parked are reached after the restart.

``python -m phasering.benches.logic`` runs every case and prints failures (failed checks and
cases that did not finish) and reset_unknowns. ``python -m phasering.logicbench --fit FIT.json
--cases cold,lor`` runs the cold-start and loss-of-reference cases on one fit for the model bench.

Results
-------

These figures come from the model (the loop model as plant, RTL in Icarus). The cold starts
below are from the logic bench (``python -m phasering.benches.logic``) on the fits in
tests/cases, which are copies of hand runs of the model bench on the netlists of commit 1fc1498
(the redesigned ring and the 20 uA pump). Each time is the later of the lock flag and the phase
error's entry into the lock definition, counted from enable. The whole bench gave 706 checks
with 3 failures on commit 7464d79 and none on commit e08ee20. The times after are from the run on
e08ee20, and those before from the cold and scaled cases (``--cases cold,scaled``) on 7464d79
with the testbench of e08ee20, which only adds the close time to the checks.

.. list-table::
   :header-rows: 1

   * - Corner
     - N
     - Cold start before (us)
     - Loop closed after (us)
     - Cold start after (us)
   * - tt
     - 5
     - 6.95
     - 3.40
     - 4.43
   * - tt
     - 6
     - 5.04
     - 3.43
     - 5.04
   * - tt
     - 7
     - 4.41
     - 3.44
     - 4.41
   * - tt
     - 8
     - 5.14
     - 3.43
     - 5.14
   * - ss
     - 5
     - 4.69
     - 3.43
     - 4.69
   * - ss
     - 6
     - 5.05
     - 3.43
     - 5.05
   * - ss
     - 7
     - 5.85
     - 3.42
     - 5.85
   * - ss
     - 8
     - 5.55
     - 3.42
     - 5.55
   * - ff
     - 5
     - 5.72
     - 4.16
     - 5.72
   * - ff
     - 6
     - 6.14
     - 4.26
     - 6.14
   * - ff
     - 7
     - 3.97
     - 3.42
     - 3.97
   * - ff
     - 8
     - 4.67
     - 3.42
     - 4.67

Only tt, N = 5 changed among these. Its band 7 ran 1.6% slow at vmid, so the target lay inside
the band, but it was recounted at vlo. ff, N = 5 and 6 still recount at vlo, because band 7 runs
fast at vmid there. The worst cold start is now 6.14 us (ff, N = 6), against 6.95 us (tt, N = 5)
before.

.. list-table::
   :header-rows: 1

   * - ss, N = 8, ring fit scaled to (%)
     - Cold start before (us)
     - Loop closed after (us)
     - Cold start after (us)
   * - 90
     - 7.61
     - 3.46
     - 5.44
   * - 91
     - 7.74
     - 3.43
     - 5.71
   * - 92
     - 7.91
     - 3.44
     - 5.77
   * - 93
     - 7.98
     - 3.42
     - 5.93
   * - 94
     - 8.16
     - 3.44
     - 5.87
   * - 95
     - 8.32
     - 3.42
     - 6.05
   * - 96
     - 8.41
     - 3.43
     - 6.07
   * - 97
     - 5.65
     - 3.44
     - 5.65
   * - 98
     - 5.74
     - 3.43
     - 5.74
   * - 99
     - 5.41
     - 3.42
     - 5.41
   * - 100
     - 5.55
     - 3.42
     - 5.55

From 90 to 96% the search ends at band 0, 1.2 to 8.0% fast at vmid, which was recounted at vhi
before (note on the end-band recount). The scaled cases at ff, N = 5 recount band 7 at vlo and
are unchanged at 5.72 to 5.94 us.

The model bench at ss (``signoff sim signoff/pll.toml model --corner ss``, commit bc16c55, which
has the RTL of e08ee20, on its own fit of the schematic) gave a cold start of 5.85 us (flag at
5.82 us), a loss-of-reference flag after 11.28 reference periods, four lanes held low, no short
lane pulse and relock within 1.88 us. The model bench was not rerun at tt and ff. The last
figures from a whole signoff run (``bash .ci/run`` on a clean clone of commit a3c72e9, schematic
with estimated wire loads) predate the change and are kept for those corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - cold start to lock, worst over N = 5 to 8 (us)
     - 6.50
     - 7.12
     - 5.47
     - at most 8
   * - loss of reference flag (reference periods)
     - 11.65
     - 11.26
     - 12.09
     - at most 16
   * - lanes held low while the reference is missing
     - 4
     - 4
     - 4
     - 4
   * - short lane pulses
     - 0
     - 0
     - 0
     - 0
   * - relock after the reference returns (us)
     - 0.76
     - 0.99
     - 0.85
     - at most 5

The lane figures come from the selector model above, not from transistors. The planted fault
lor_counter_64, applied to a copy of commit bc16c55 as its fault entry does, failed 36 checks of
the logic bench (the flag after 78 to 94 reference periods).

Place and route
---------------

pll_ctrl goes through the stock OpenROAD flow on sky130_fd_sc_hd with flow/config.mk and
flow/constraints.sdc. ``python -m phasering.benches.flow`` runs it in build/flow (bench flow in
signoff) and reads route violations, slack and area from the flow's final reports. Timing is
judged at two Liberty corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a 5%
early and late derate, 0.2 ns of setup and 0.05 ns of hold uncertainty.

The constraints hold the reference and fb at 100 MHz. No lane clock reaches the block, because
lane_step and lane_dir are taken up by each selector's own synchroniser. False paths stand only
at the first flop of each two-flop synchroniser, on the band count behind its toggle handshake, on
the reference level that clears the search's fb counters, and on rst_n. The other crossings stay
timed as if the clocks were related. The loss-of-reference outputs (cp_hold, lane_en, lor and
bit 1 of reg_read_data) are held to 5 ns from the flag's clock pin, their 2 ns output budget
included, since nothing that takes them is clocked by the reference.

The first run missed setup by 0.72 ns at the slow corner. lockwin settles only 1.5 ring periods
after fb rises, and the lock detector added it into its miss count within the half period to
fb's falling edge. lock_detect now takes lockwin into a flop at that edge and counts it one fb
cycle later. The logic bench (``python -m phasering.benches.logic``, with the RTL of commit
5b6b5b5) gave 706 checks with no failure after the change.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Route violations (DRC and antenna)
     - 0
     - 0
   * - Worst setup slack, slow and fast (ns)
     - 0.27
     - at least 0
   * - Worst hold slack, slow and fast (ns)
     - 0.11
     - at least 0
   * - Standard-cell area, taps included (um2)
     - 15,064
     -
   * - Die (um)
     - 200 x 200
     -

These come from ``python -m phasering.benches.flow --cores 2`` on commit 44620b6, a routed layout
of the stock flow (not a transistor corner). ``signoff sim signoff/pll.toml flow --corner tt`` on
the same commit, with the bench's one core, gave the same figures in 6.7 minutes and met rows
route, setup_slack and hold_slack. The worst setup slack is the loss-of-reference bound
at the slow corner, and the worst hold slack is in the fb domain at the fast corner. The fb domain
closes at 5.80 ns (172 MHz) at the slow corner. The flow times fb at 100 MHz only. During the
band search fb runs at the probed band's frequency over N, which can be higher, and the band
counter's timing at those rates is not judged by this run.
