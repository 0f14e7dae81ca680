Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and
the plan. They worked concrete cases through it and reported only faults they could show. The plan
was fixed before design work began, and every fix below is built into the first-cut transistors
from the start. A second review of the plan later added six cases, which are in the second table.

Where the test that covers a finding belongs to work that is not built yet, the last column names
it and signoff/pending lists it under the key given in brackets.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The reference stops while locked. The loss-of-reference flag is raised in the fb domain, but
       hold, the lane enables and the status bit sat behind synchronisers that need reference
       edges, so vctrl falls to the rail and the lanes keep running.
     - blocks lor_flag and lor_parked
     - The fb-domain flag sets cp_hold, parks the lanes through the selector's own en
       synchroniser and sets the status bit with no reference. The selector's en synchroniser
       runs on a ring phase, which keeps running while the lane is parked.
     - Selector part: row selector_parked. Logic part: cocotb case with the reference stopped for
       2 us at random phases (review-1).
   * - 2
     - In lock fb rises within picoseconds of the reference, so a synchroniser on fb that samples
       a reference toggle reads a random level and raises false loss of reference.
     - blocks lock, lor and relock rows
     - The reference toggle is sampled on fb's falling edge. The divider holds fb high for about
       half the divided period, so that edge is 4.96 ns from the reference edge at every N (tt).
     - Divider duty: benches/divider.sp. Logic part: cocotb plant with fb jittered by 20 ps over
       10,000 cycles (review-2).
   * - 3
     - During band search at ss a probe band near 400 MHz gives fb near 50 MHz, which aliases with
       the reference toggle, and loss of reference fires with the reference present.
     - blocks cold_lock at ss
     - Loss of reference is armed only once the loop has closed.
     - Logic bench with fb swept from 45 to 55 MHz during search (review-3).
   * - 4
     - A band of 1.45:1 span reaches only 1.18 times its vmid frequency, so a search that ends at
       band 0 or 7 can declare failure although the target is reachable.
     - blocks cold_lock after layout
     - A search ending at band 0 or 7 counts again with vctrl preset to that end of the range.
       The bias supplies vlo and vhi and the pump presets to either (second review, case 2).
     - Hardware: rows preset_low and preset_high. Model cold start with the ring fit scaled from
       0.90 to 1.00 at ss N = 8 and ff N = 5 (review-4).
   * - 5
     - The final pair of bands picked from 32-cycle counts can leave vctrl above 1.2 V, where the
       pump no longer matches.
     - costs margin at a corner
     - The final pair is counted over 64 cycles and ties go to the faster band.
     - Model cold start sweeping the target in 0.2% steps (review-5).
   * - 6
     - The loop-gain spread was understated, and the phase margin fell to 45.5 deg at ss.
     - blocks phase_margin
     - 1 + C1/C2 = 30 (7.3 kOhm, 60 pF, 2.0 pF) and a 30 uA pump set by a voltage across
       res_high_po built from the filter resistor's own segment, so Icp R holds within 0.9% over
       the corners and crossings (benches/chargepump.sp, schematic).
     - Model bench, margin at both ends of every band, every N and corner; jitter there in make
       sweeps (jitter-sweeps).
   * - 7
     - With nfet_01v8 the V2I input is 80 mV below threshold at vctrl = 0.5 V at ff and -40 C,
       and the margin at the bottom of a band collapses.
     - blocks phase_margin at ff
     - The input is an nfet_01v8_lvt with a standing share of the bias current. At ff and -40 C it
       sits at gm/ID 24 /V at 0.5 V (moderate inversion); toward 1.2 V it goes into strong inversion,
       where the degeneration sets the gain. Kvco/f still changes 1.6:1 to 1.9:1 across a band,
       more than the 1.5:1 planned (ring-kvco-spread).
     - Ring bench Kvco table at every corner, which gives Kvco/f from 0.5 to 0.6 V. Model margin at
       each band's bottom edge (review-7).
   * - 8
     - In the selector an enable copied another enable, which at N = 5 and ff is updated first,
       so the lane dies or goes metastable.
     - blocks lane_pulse
     - A one-hot next-phase register, loaded on the lane's rising edge from one synchronised
       request, feeds all nine enables.
     - Row selector_moves (all 18 moves at 800 MHz, every corner). Lanes bench at N = 5 and 8
       driven by the ring (review-8).
   * - 9
     - The lane budget left out the phase-step error, so a move earlier can leave 0.345 T.
     - costs margin on lane_pulse
     - 49 ps over the row is split into 12 ps step error, 25 ps duty error and 12 ps margin.
       The buffer and selector edges are balanced at ss and ff.
     - Row selector_pulse (0.381 T worst at ss, 800 MHz, schematic). Lanes bench at ss and ff
       driven by the ring (review-9).
   * - 10
     - A buffer input at L = 0.15 um alone uses the spacing budget through threshold mismatch.
     - costs margin on spacing
     - Buffer inputs at L = 0.3 um. Their 7.8 fF input is in the band plan.
     - Spacing bench with 20 seeds, ring and buffer edges printed apart (review-10).
   * - 11
     - The band plan ignored wire and MIM parasitics, and a drawn ring runs at 0.45 to 0.8 of its
       schematic.
     - blocks f_max after layout
     - wires_ring carries routing and MIM bottom-plate load, band spans are at least 1.5:1 and
       steps at most 1.25:1. The band plan is to be re-centred on the extracted ring.
     - make ring CORNER=ss BAND=0 on the schematic and, since make ring takes the extraction, on
       the extracted ring (commit 5bf283f with the Charlie decks on the schematic stage, as committed
       after it): band 0 runs at 412.0, 534.1 and 614.7
       MHz at 0.5, 0.85 and 1.2 V, the nine steps at vmid lie within 2.22 ps of T/9 without
       mismatch, and the Charlie model on the schematic stage (without the extracted wiring)
       predicts periods 39 to 43 % shorter. The band plan is not re-centred, because no band of
       the extracted ring reaches 800 MHz at ss (review3-32).
   * - 12
     - A closed loop of every block as transistors overruns signoff's 30-minute run limit.
     - blocks lock_corners and the CI budget
     - CI uses the two-run form: the settling run with behavioural ring and divider fitted in the
       same run, and ten reference cycles of the whole transistor deck started in lock.
     - make loop CORNER=tt N=8 records the whole deck's simulated ns per wall second
       (doc/loop_record.rst). Per-bench times from report.json of a whole signoff run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Outcome
     - Row or test
   * - 1
     - The lock window sampled up and dn only on the ring edge after fb. A reference that leads
       has already been reset by fb there, so lock was declared with the ring still slow.
     - Held for the plan. Fixed in the divider: up is also sampled on the ring edge before fb, and
       lockwin needs it low there. The second sample was moved to the falling edge after fb,
       because at ss the rising edge left no room for the detector's reset pulse.
     - Rows lockwin_lead, lockwin_lag and lockwin_aligned. The loop model samples lockwin on the
       same two edges, so the cocotb benches see the divider's rule.
   * - 2
     - The pump could preset vctrl only to vmid, so the end-band count of finding 4 read the same
       frequency again.
     - Held for the plan. Fixed: the bias gives vlo, vmid and vhi, and the pump takes a two-bit
       preset code (01 vmid, 10 vlo, 11 vhi) that the pll top level brings out as cp_preset0 and
       cp_preset1.
     - Rows preset_low and preset_high. The sequencer recounts an end band with preset 10 or 11,
       and the logic bench's scaled-ring and target-sweep cases pass through it (row logic_bench).
   * - 3
     - The selector's next-phase register had no reset, so a lane could power up dead or on an
       unknown phase.
     - Held for the plan. Fixed: the selector has an rst port, driven from rst_ring, that sets the
       register to phase 0 and clears the enables, the step detector and the en synchroniser.
     - Row selector_start, and row lanes_start on the ring. The control logic clears its phase
       codes and lowers its step toggles on rst_ring, which the logic bench's reset case checks
       (rows logic_bench and logic_reset).
   * - 4
     - A reference lost during band search makes the fb count read too fast, so the search closes
       the loop in a band that cannot reach the target.
     - Held for the plan. Fixed in the control logic: the band search has its own fb-clocked
       watch, cleared by each reference edge, which raises the flag and restarts the search once
       the reference returns.
     - Logic bench case with the reference lost for 1 us during a count (row logic_bench).
   * - 5
     - A band picked at one temperature and supply extreme may leave the control range at the other.
     - Held. With the V2I's fixed share taken from the beta multiplier, the band picked for 500 MHz
       at -40 C and 1.71 V started at 546 MHz at 125 C and 1.89 V (tt, schematic). Fixed in the
       bias: the V2I now takes a copy of the pump's reference string current, which holds over
       temperature, and the smallest margin became +13.6% at tt, +14.1% at ss and +8.5% at ff.
     - Row drift_margin (bench drift, every process corner).
   * - 6
     - The lane figure passed if steps were ignored, reversed or repeated, and step signalling was
       undefined.
     - Held for the plan. Fixed in the selector: step is a toggle, one phase per change, and
       dir = 1 moves to the later phase. The bench counts every move's direction, size and edges.
     - Row selector_moves on pulse sources, and row lanes_moves with the lanes driven by the ring
       at N = 5 and 8. The logic bench moves every lane through all 18 steps with the toggle
       protocol (row logic_bench).

Review of the first landing
---------------------------

The first landing was reviewed from its netlists, results and three extra ring runs. Each case
below came with a failing run. No requirement was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Outcome
     - Row or test
   * - 13
     - The two rising tokens that make alternate edges of every phase were pulled back together
       over hundreds of cycles, so the loop, which holds only the token that fb counts, left the
       other one's noise uncorrected, and a spacing sample judged from two windows of a run
       still settling could not fail.
     - Held in part. A token delayed by a charge kick returns with a time constant of about 1 ns
       at every corner, so the Charlie action is strong. The slow settling came from the band
       capacitors' bottom plates, left floating by an open band switch and charged over many
       cycles. Small pfets now tie an open plate to the stage output, and the start pattern was
       spread as well (case 14).
     - Row token_decay (ring bench, every corner). The spacing bench fits one exponential to the
       settling and judges the settled steps (row spacing). The jitter estimate carries the
       token offset with its own restoring time, read from the ISF run's kicks (jitter notes).
   * - 14
     - The reset pattern put all four tokens in stages 0 to 3, which loads the slow mode of
       case 13 at every rst_ring.
     - Held. The stages reset to 1,0,0,1,1,0,0,1,1.
     - Spacing and lanes benches, which start from rst (rows spacing and lanes_start).
   * - 15
     - The bands span 1.7:1 to 2.0:1 rather than 1.5:1, so Kvco/f is about 1.0/V at mid-band and
       the 30 uA pump gives a crossover near 3.4 MHz against the nominal 2 MHz.
     - Held. The model bench measured 3.74 MHz and 44.4 deg at tt with the 30.7 uA pump. The
       pump was redesigned to balance near lock and re-centred at 15.4 uA: 2.00 MHz at tt, and
       smallest margins of 57.3, 58.3 and 50.4 deg at tt, ss and ff (doc/loop_model.rst).
     - Rows bandwidth and phase_margin (model bench).
   * - 16
     - The whole transistor deck starts a few tenths of a percent off frequency, so it drifts
       away from a model that starts exactly in lock.
     - Held. The inlock bench compares half the difference of the two offset runs with the
       model's response to the offset alone, which removes the common drift.
     - Row model_agreement_deck (inlock bench).
   * - 17
     - A lane step requested while the lane is parked is lost, because the selector's step
       synchroniser runs on the lane clock.
     - Held. The control logic steps a lane only while its enable is on, from eight ring cycles
       after it rose, and a target written while the lanes are parked is reached after the
       restart. The cocotb plant counts a step only while its lane runs.
     - Logic bench case with a target written while the lanes are parked (row logic_bench).
   * - 18
     - The benches of this work add at least 130 CPU minutes to CI, and a fault on a long bench
       reruns it at every corner.
     - Held in part. make check prints each bench's time and their sum after the signoff run.
       The locked limits name the frequency-plan rows by bench ring and the margin rows by bench
       model, the settling rows by bench loop and the in-lock rows by bench inlock, and benches
       share no results, so the band sweeps could not be merged. Each bench was cut instead to
       what its rows read (the ring to three points a band, the band picks of loop and inlock to
       short runs, the other lanes to their input devices), and the quarter-mirror fault runs on
       the bandwidth row, which holds at tt alone (failure note on CI over its time limit). A
       second round cut the lanes bench at ff, the lockwin, selector and pump runs and the
       detector runs of loop and inlock, to 79 minutes and 488 CPU minutes. Both are still over
       the 60 minutes and 240 CPU minutes aimed at (pending row ci-bench-time).
     - Bench times in the CI log.
   * - 19
     - The ring subcircuit held its own wire estimate, so the drawn ring's schematic would fail
       LVS.
     - Held since finding 26. The first fix was recorded here as held while the ring subcircuit
       still instanced wires_ring; the instance now sits in the pll netlist and the benches' ring
       lines.
     - LVS of the drawn ring (make-layout).
   * - 20
     - Benches named the kit by this machine's path, and the README's results table held a
       placeholder for the whole-deck lock.
     - Held. Decks take the kit from PDK_ROOT through make deck or signoff sim, and the README
       gives the measured whole-deck record.
     - make check on a clean clone; README results.
   * - 21
     - Bench time limits sat at about twice the measured time, so two whole runs on a loaded
       machine failed by time-outs.
     - Held. Every bench's limit is at least three times its measured time.
     - A whole signoff run with other jobs on the machine.
   * - 22
     - The whole transistor deck at tt, N = 8, settled at -42 ps, then stepped to -64 ps in its
       last cycles, so the settling run ended with no cycle in lock, and the script then failed
       on a stop time written with six digits.
     - Held. The script now writes the stop time exactly and reports every finished run. The
       pump balance bench showed that the 30.7 uA pump's skew of zero net charge moved with vctrl
       from +34 to -42 ps at tt, which set both the static offset and the late steps. The pump
       was redesigned and now balances within 6 ps at every corner and vctrl (rows pump_balance
       and pump_gain). A second whole-deck run, with the spread tokens but the old pump, held 58
       cycles at -45 ps. The third, on the redesigned ring and pump at ngspice's default chgtol,
       held 108 cycles and ended at +1.5 ps with no late step.
     - make loop CORNER=tt N=8 record (doc/loop_record.rst).

Review of the corners landing
-----------------------------

Three landings brought the control logic, the loop model and the spacing, lanes, pump, lockwin,
preset and drift benches. Their netlists, benches, model and logic were read to break them, and
a clean-clone CI run of commit 25c69f0 was timed. Findings 23, 25 and 27, on the lock
definition, the ring lag in the settling run and the agreement figure, are held. Finding 24, on
the whole deck's tolerances, is held for the inlock bench and open for make loop, under
review2-24 in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Outcome
     - Row or test
   * - 23
     - The lock window sampled up and dn on ring edges and spanned about -1.7 to +1.2 ns at tt,
       while the lockwin bench tried only -5, 0 and +5 ns. cold_lock and relock were taken at the
       lock flag, which in the model rose with 0.46 to 1.67 ns of phase error left.
     - Held. The divider judges up and dn against delayed copies of each other's rising edge, so
       the window's outer edges lie at 85 to 124 ps and its inner edges at 65 to 105 ps over the
       corners (Control logic, Lock window), and the lockwin bench holds the flag set at 55 ps
       and clear at 155 ps on both sides. The plant's window constant follows it (115 ps). A
       time to lock is the later of the flag and the phase error entering the lock definition
       for good, in the model bench and the cocotb cases. With it, three scaled cold starts at
       ss, N = 8 reach lock at 8.16 to 8.41 us, over the 8 us of cold_lock, which is the miss
       the finding foresaw. The sequencer now recounts an end band only when its target lies
       beyond it at vmid, and those cases lock at 5.87 to 6.07 us (note on the end-band
       recount). The whole deck in the inlock bench kept lockwin set in each of its ten aligned
       cycles at every corner.
     - lockwin bench rows lockwin_lead_inside, lockwin_lag_inside, lockwin_lead_outside and
       lockwin_lag_outside; inlock row inlock_lockwin; tests of the lock entry and the later
       time (measure), of the window edge and the plant's lock entry (model); model and logic
       benches.
   * - 24
     - The whole deck ran at ngspice's default tolerances, with a chgtol of 10 fC against pump
       pulses of about 5 fC, so the loop record's static offset and pulse widths could be
       numerical error.
     - Held for the inlock bench, open for make loop. Thirty cycles of the inlock deck at tt end at -42, -55 and -71 ps for the defaults
       at 50 and 25 ps steps and for chgtol 1e-16, but none has settled. Read from the net
       charge per cycle, the static offset is -22.5 and -21.1 ps at the defaults and at chgtol
       1e-16, so the tolerances move the slow transient by up to 16 ps and the static offset by
       about 1 ps (Whole-deck settling run, Tolerances of the whole deck). That offset came from
       the divider's slow fb edge and is now -3.3 ps. make loop runs at chgtol 1e-16. The inlock
       bench keeps the defaults, because its figures keep their verdicts at chgtol 1e-16 (a run
       by hand at tt: model_error_pct 0.80 against 3.19 %, power 10.96 against 10.98 mW, counts,
       corrections and lock-window cycles unchanged). A run at reltol 1e-5 and 5 ps steps stalled
       and one at reltol 1e-4 ran out of memory. At reltol 1e-4, chgtol 1e-16 and 10 ps steps (144
       minutes for 30 cycles) the transient still moves by 8 to 10 ps against chgtol 1e-16 alone,
       so the settings for make loop remain open (review2-24). At chgtol 1e-16 make loop runs
       at 0.13 simulated ns per second, over five hours, so the whole-deck record of the
       redesigned ring was taken at the defaults: 108 cycles held, ending at +1.5 ps.
     - Convergence runs (python -m phasering.benches.convergence) and the inlock bench with
       --chgtol, recorded in the loop record.
   * - 25
     - The settling run's stand-in ring integrated f(vctrl) with no lag, and the loop and inlock
       models had no ring lag, so model_agreement compared two loops that shared the omission.
     - Held. The loop bench runs the ring step at its corner, which gives the ring lag
       and the divider delay. The stand-in reads vctrl through a first-order lag of that time
       constant, and the model gets the same ring_lag_s (2.63, 3.31 and 1.99 ns at tt, ss and
       ff). The shared model fit takes ring_lag_s, and the inlock bench passes the lag of
       its own ring step run (2.62 ns at tt).
     - Loop bench ring_lag_ns and model_error_pct at every corner (Loop model, Settling run and
       model agreement); test of the settling deck's lag; inlock bench model_error_pct.
   * - 26
     - Finding 19 was still open. The ring subcircuit instanced its own wire estimate while this
       table marked it held.
     - Held. wires_ring is instanced in the pll netlist and in the benches' ring lines, and the
       ring subcircuit holds devices only. The wire estimate was redone for the larger stage
       (20 um tile pitch, 11 fF of routing and 7.7 fF of MIM bottom plate on each stage output).
     - Ring netlist; LVS of the drawn ring (make-layout).
   * - 27
     - At ss the settling run started 3.8 % slow, slipped cycles in the pull-in and entered the
       lock window after about 220 cycles, and model_agreement compared that pull-in with a
       model linearised about the lock point (72 %).
     - Held. model_error_pct is taken over 60 cycles after a 250 ps reference step at cycle
       260, once the run has held the lock definition: 1.22, 5.37 and 1.13 % at tt, ss and ff.
       The pull-in is printed beside it against the unlinearised model from the run's own
       start. On the re-centred ring neither slips a cycle at any corner, and both reach the
       lock definition within 0.04 us of each other (2.23 and 2.27 us at ss).
     - Row model_agreement (loop bench at every corner); pull-in figures in Loop model,
       Settling run and model agreement.
   * - 28
     - Spacing under mismatch was 21.7 ps worst over 20 samples against 12 ps, with an lvt
       starving pfet, a V2I reference at 1/17 that settled in 15 to 26 ns, buffers over their
       budget, and band 0 at 885 MHz at ss against the 1000 MHz kept for layout.
     - Held. The ring was redesigned once for speed, settling and matching (ring token notes,
       Redesign): standard-threshold starving pfet, V2I diodes at half a stage device (ring lag
       2.0 to 3.4 ns), driver and band load 2.4 times the first cut, reverse inverter and the xn
       pull-up at 0.2 um, buffer input nfet at 0.3 um. A wide starving pfet paired the rising
       tokens at ff below 800 MHz, which set its W/L (failure note on token pairing).
     - Rows spacing, f_max, f_min, band_overlap, token_decay and token_decay_low; the mismatch
       table by device group (make sensitivity).
   * - 29
     - A clean-clone CI run took 41 minutes with 221 bench minutes, and the landings' own runs
       73 to 90 minutes, so a two-core machine would need about 115 of CI's 120 minutes.
     - The faster V2I shortened every ring run (ring and model points 16 ns, the loop bench's
       fits 24 ns, lanes and drift runs), the spacing samples take shorter probes and runs, and
       the settling run is 280 cycles. The bench sum and the longest run are in the results notes.
     - Bench times printed by make check.
   * - 30
     - The whole deck's nine phases sat 5.1 ps from even with no mismatch, because a selector's
       and-or input loaded its phase with more Miller charge when its lane ran on that phase,
       while the spacing bench loaded every phase with parked lanes.
     - Held. Each selector input now takes a local two-inverter copy of its phase, so the phase
       line sees the same load in every lane state (3.79 ps of change before, 0.001 ps after, with
       four lanes on phase 0 against all parked). The spacing bench loads every phase line with
       four copies of that input, which is the load of four lanes in any state.
     - Failure note on the selector's phase load; spacing bench; rows selector_* and lanes_*.

Review of the drawn-ring landing
--------------------------------

The landing that redesigned the ring and drew it for the first time was reviewed from its layout,
its extraction and a clean-clone CI run of commit 25201da. The spacing row is met at tt on the
schematic, but the drawn ring runs at 0.51 to 0.60 of its schematic. Findings 31 and 33 are held
by the ring's second drawing, and 35 in part. The others stand in signoff/pending under the keys
given.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Outcome
     - Row or test
   * - 31
     - A phase node is a three-ended net (stage k's output, stage k+1's forward input, stage
       k-1's reverse inverter), so in the folded order it spans up to four pitches and carried 80
       to 84 fF against 18.7 fF estimated.
     - Held. The ring is drawn in two rows about a phase channel, stages 0 to 4 above and 8 to 5
       below, so every phase net spans at most two pitches, and its phase nodes carry 69.63 to
       69.64 fF with the locally wired tile (82.85 to 82.86 fF with the two-row tile of commit
       eb823a9; layout notes).
     - ring.toml extraction; ring_alone band ends at every corner (signoff run of commit b0238b7).
   * - 32
     - The plan's wiring table did not give the speed row: at ss, band 0, 1.2 V the extracted
       ring would run near 871 MHz against 880 before the bottom plates and inner nodes count.
     - Open. The budget table in the layout notes gives every node's fF, ps per fF and ps. The
       locally wired ring's wiring adds 635 ps against 145 (614.6 MHz at ss, signoff run of commit
       b0238b7; 808 ps for the two-row ring), and the generated devices' own metal alone would add
       305 ps, so the stage must get faster as well (review3-32).
     - Tile probe at ss (layout/tile_probe.py); ring_alone band ends.
   * - 33
     - The drawn ring's steps spread from 125 to 154 ps at ff with no mismatch (14.48 ps), from
       3.9 fF of spread in phase-node wiring and unequal coupling.
     - Held for the step error. The subtraction script traced the first ring's 14.48 ps to its
       phase-node wiring (2.01 ps with the totals equalised, 0.19 ps with the coupling grounded
       as well), and the two-row ring, matched within 0.01 fF, gave 0.31 to 0.36 ps at every
       corner. The locally wired ring, matched to 0.010 fF, gives 0.29 to 0.47 ps (signoff run of
       commit b0238b7). spacing_drawn stays open at tt and ss, where no band reaches 800 MHz
       (ring:spec:spacing_drawn).
     - Subtraction script (note on the drawn ring's speed); ring_alone step_error_ps at every
       corner.
   * - 34
     - With the drawn ring's layout key in pll.toml, the ring's wire estimate would be counted on
       top of its extracted wiring in every bench.
     - Held. The ring enters every deck as ring_wired, which the benches define with the wire
       estimate for a schematic ring and without it where the leaf netlist holds the flat
       extraction (spice.ring_drawn). spice/pll.spice instances ring_wired, so the whole deck
       takes the same switch. signoff/pll.toml names the ring's layout, and the ring bench at tt
       prints the extracted ring's bands (745.6 MHz in band 0 at 1.2 V, against 1232.4 MHz for the
       schematic with the estimate).
     - tests/test_ring_wiring.py on the deck builders; the ring bench on the extracted ring.
   * - 35
     - CI did not fit two cores. The idle clean-clone run of 25201da used 344 minutes of user CPU
       time (bench sum 332.7 minutes, inlock at ff 29.3), about 175 minutes of a two-core
       machine against CI's 120, before the extracted ring and the jitter bench.
     - Held in part. The ring bench's Charlie-model decks run only in make ring, the loop fit
       runs without the divider, the spur bench takes its band from the band search and its
       stand-in from the ring step, the inlock bench runs the whole deck once a corner with
       reference steps of each sign, and the selector and lanes benches pack their moves to
       what the synchroniser needs. The clean-clone run of 1d9c9db on two cores passed in 87
       minutes with 163.5 minutes of user CPU time and 165.6 bench minutes; its longest run,
       inlock at ff (12.8 minutes), stays over budget (ci-bench-time). The ring and model
       benches were not merged, because signoff takes each figure from the bench of its name
       and the locked rows name both (ring-model-merge).
     - Bench times printed by make check and the user CPU time printed by .ci/run (Results,
       Run time).
   * - 36
     - The jitter plan asked for the impulse sensitivity function at both ends of every band, N
       and corner, 200 to 650 bench minutes at a chgtol that resolves a 2.7 fC kick.
     - Open. The model bench estimates the jitter row at ss at the lock points of N = 5 to 8,
       with the kick size and tolerances set by a convergence run (jitter notes), but it stops
       before its fit at ss on the extracted ring; make sweeps is to cover both ends of every
       band, N and corner (pll:spec:jitter, jitter-lock-points, jitter-sweeps).
     - Jitter bench at ss; make sweeps record.
   * - 37
     - Documents lag the design: a tuning-curve plot of the first cut, and a README results
       table from a run in which the logic bench still failed.
     - Held. The README's results table and text, doc/results.rst and the tuning curves come
       from the clean-clone CI run of commit 5bf283f (extracted ring) with the run of commit
       dadbcd3 (schematic ring) beside them, each figure marked as extracted, schematic or model.
       The lock transient comes from make loop, which runs outside CI, and names its run.
     - README and doc/plots against the CI log named.
   * - 38
     - Documents called jitter and power not measured where runs by hand miss them, and gave the
       spur bench's stand-ins as extracted.
     - Held. Verdicts by hand lead their pending rows; the spur's source reads ring and divider
       fitted.
     - Datasheet generator tests.
