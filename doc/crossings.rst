Corner crossings
================

The locked corners move process, supply, temperature and the kit's passives together. ss is the
slow process at 1.71 V and 125 C with resistors and capacitors high, and ff the fast process at
1.89 V and -40 C with them low. The specification's ranges also allow the crossings below, which
signoff does not run. We ran the shortest bench of every block once at each of them, by hand.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ff_hot
     - ff
     - 1.71
     - 125
     - low
   * - ss_rc_low
     - ss
     - 1.71
     - 125
     - low
   * - ff_rc_high
     - ff
     - 1.89
     - -40
     - high

Runs
----

phasering/corners.py holds the crossings. A Python bench takes ``--corner ss_cold`` and so on,
and a deck of benches/ goes through ``make deck DECK=benches/X.sp CORNER=ss_cold``
(phasering.benches.deck). The deck runner drops the deck's own kit, temperature and supply
lines and puts in the corner's, with the process section of the kit's combined library and the
crossing's resistor and capacitor files in place of the nominal ones. We checked that in the
decks it wrote, and a test in tests/test_deck.py now holds it.

Every run was made from the tree of commit a439845, one ngspice job a core, ngspice 45. The
ring ran as extracted (``make extract``, then ``RING_NETLIST=build/extracted/ring.spice``), and
every other block as a schematic with the wire estimate where its bench carries one. The buffer
figures were read from the selector bench's waves by ``python -m phasering.buffers`` (commit
114373a). Where a table gives tt, ss or ff beside the crossings, the figure comes from the same
bench at the same commit, or from the clean-clone CI run named in Results.

The divider, detector, selector and buffers hold no resistor or capacitor of the kit, so their
figures at ss_rc_low and ff_rc_high are those of ss and ff. The stage and ring hold MIM band
loads and the bias, pump and filter hold res_high_po and MIM, so those crossings move them.

Misses
------

- Lock window at ss_cold. The lockwin bench sets the flag with the reference 154 ps ahead of fb
  and 156 ps behind (lockwin_lead_outside and lockwin_lag_outside read 1 against 0). The window
  edges at ss_cold are 214.2 ps outer and 194.6 ps inner with the reference ahead, and 186.0 and
  165.5 ps behind, against 124.0, 105.0, 105.4 and 94.9 ps at tt. The cause is in the note on
  the lock window at slow and cold. Not mended; listed in signoff/pending
  (crossing-lockwin-ss-cold).
- Ring speed at ss_cold and ss_rc_low. Band 0 at 1.2 V runs at 566.7 and 640.0 MHz on the
  extracted ring, against the f_max row's 800 MHz, so 600, 700 and 800 MHz are out of reach at
  ss_cold and 700 and 800 MHz at ss_rc_low. This is the ss miss of the extracted ring made worse
  (614.7 MHz at ss), and it stands with the item of the extracted wiring's speed
  (crossing-ring-speed).
- Preset at ff_hot. The preset to vlo ends 10.22 mV from the level (preset_low, 10 mV), in the
  run from 0.3 V, as the note on the follower gain at ff, 125 C and 1.71 V recorded (10.9 mV
  then). Not mended; listed in signoff/pending (crossing-preset-ff-hot).

One miss was mended. At ss_rc_low the up current of the pump ran out of headroom at vctrl 1.2 V
and pump_balance read 31.23 ps against 10 ps (5.12 % of current mismatch and 9.04 ps at ff_hot).
Wider static and steering switches on the up side brought it to 6.07 ps, and every other corner
stays inside the row (note on the up source out of headroom at 1.2 V with the resistors low).
tests/test_crossings.py keeps the case.

Every other block works at every crossing and meets its rows.

Stage
-----

``python -m phasering.benches.stage --corner C`` (commit a439845, schematic with the wire
estimate, band 0 at 0.85 V). The stage has no row. We expect it to switch at every corner with
its delays inside the spread of the locked corners or beside it, and the forward weight near
that of tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dff / Drr (ps)
     - Dcharlie (ps)
     - Dff over Drr
     - Charlie-model period (ps)
     - Forward weight
     - Verdict
   * - ss_cold
     - 232.64 / 321.36
     - 25.28
     - 0.724
     - 1220.3
     - 0.827
     - works, slowest corner
   * - ff_hot
     - 135.79 / 217.95
     - 28.13
     - 0.623
     - 843.9
     - 0.714
     - works
   * - ss_rc_low
     - 181.93 / 273.86
     - 26.60
     - 0.664
     - 1041.4
     - 0.761
     - works
   * - ff_rc_high
     - 145.03 / 219.78
     - 24.31
     - 0.660
     - 844.7
     - 0.732
     - works
   * - tt / ss / ff
     - 163.92 / 243.84, 193.84 / 289.11, 130.10 / 198.93
     - 25.69, 29.08, 20.73
     - 0.672, 0.670, 0.654
     - 935.7, 1104.2, 759.3
     - 0.764, 0.761, 0.731
     - reference

The stage is 20 % slower at ss_cold than at ss. We did not trace it further here. The note on
band drift after the redesign finds the starving pfet short of headroom at -40 C and 1.71 V.

Ring with its V2I
-----------------

``RING_NETLIST=build/extracted/ring.spice python -m phasering.benches.ring_alone --corner C``
(commit a439845, extracted ring with its nine buffers, bias and buffers from their schematics).
The limits are the rows f_max (at least 800 MHz) and f_min (at most 500 MHz), the drawn ring's
targets of at most 450 MHz for band 7 at 0.5 V at ff and 0.5 ps of step error, and
spacing_drawn (12 ps) where the ring reaches 800 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 at 1.2 V (MHz)
     - Band 7 at 0.5 V (MHz)
     - Over schematic
     - Step error, no mismatch (ps)
     - Verdict
   * - ss_cold
     - 566.70
     - 164.89
     - 0.514
     - 0.307 (585.5 MHz)
     - misses f_max
   * - ss_rc_low
     - 639.97
     - 304.51
     - 0.539
     - 0.454 (650.5 MHz)
     - misses f_max
   * - ff_hot
     - 809.43
     - 365.04
     - 0.546
     - 0.263 (790.9 MHz), spacing_drawn 0.263
     - meets
   * - ff_rc_high
     - 852.34
     - 215.77
     - 0.500
     - 0.335 (792.5 MHz), spacing_drawn 0.335
     - meets
   * - tt / ss / ff
     - 744.80, 614.58, 933.65
     - 254.04, 223.34, 313.14
     - 0.522, 0.531, 0.516
     - 0.291, 0.465, 0.306
     - CI run of 420e26b

At ss_cold and ss_rc_low the bench's operating-point search ends at band 0, 1.3 V, so the step
error is read there and spacing_drawn is not printed. At ff_hot band 0 reaches 800 MHz with
9.4 MHz to spare.

Divider and lock window
-----------------------

``make deck DECK=benches/divider.sp CORNER=C`` and ``make deck DECK=benches/lockwin.sp
CORNER=C`` (commit a439845, schematic). The divider must divide by exactly N, and the lock
window bench holds seven rows (flag clear at 5 ns either way and set when aligned, set at 55 ps
and clear at 155 ps either way).

.. list-table::
   :header-rows: 1

   * - Corner
     - Division N = 5 to 8
     - clk to fb (ps)
     - Lock window rows
     - Verdict
   * - ss_cold
     - 5, 6, 7, 8
     - 273.8 to 275.2
     - 5 ns and aligned met, 55 ps met, 155 ps set on both sides
     - misses lockwin_lead_outside and lockwin_lag_outside
   * - ff_hot
     - 5, 6, 7, 8
     - 215.9 to 217.3
     - all seven met
     - meets
   * - ss_rc_low
     - 5, 6, 7, 8
     - 289.6 to 291.0
     - all seven met
     - meets
   * - ff_rc_high
     - 5, 6, 7, 8
     - 174.1 to 175.4
     - all seven met
     - meets

The lock window edges (``make deck DECK=benches/lockwin_edges.sp CORNER=ss_cold``, and a copy of
that deck with its stairs moved to 150 to 280 ps, since the leading edge lies beyond the deck's
190 ps) are in the note on the lock window at slow and cold. The detector's reset pulse in the
lockwin deck is 337.5 ps at ss_cold and 235.9 ps at ff_hot, and the clock delay stays below it.

Preset
------

``make deck DECK=benches/preset.sp CORNER=C`` (commit a439845, schematic). Rows preset_low and
preset_high, at most 10 mV from the level over the last 100 ns of a 400 ns preset.

.. list-table::
   :header-rows: 1

   * - Corner
     - preset_low (mV), level (V)
     - preset_high (mV), level (V)
     - Verdict
   * - ss_cold
     - 1.76, 0.502
     - 4.00, 1.204
     - meets
   * - ff_hot
     - 10.22, 0.493
     - 7.47, 1.182
     - misses preset_low
   * - ss_rc_low
     - 4.57, 0.518
     - 4.58, 1.243
     - meets
   * - ff_rc_high
     - 1.38, 0.485
     - 2.23, 1.163
     - meets
   * - tt / ss / ff
     - 2.14, 3.74, 1.56
     - 2.80, 4.53, 2.02
     - CI run of 5bf283f

At ff_hot the worse case is the preset from 0.3 V, which is still drawing C1's charge through R
at the end of the run. The bias levels follow the resistor against the transistors. vhi is
1.243 V at ss_rc_low against 1.190 V at tt, and vlo 0.485 V at ff_rc_high against 0.496 V. The
mended pump gave the same preset figures to 0.01 mV at every corner.

Selector and buffers
--------------------

``make deck DECK=benches/selector.sp CORNER=C``, then ``python -m phasering.lanes`` and
``python -m phasering.buffers`` on its selector_wave.txt (commit a439845, schematic, ideal
phase sources with 100 ps edges into the nine buffers). Rows selector_moves, selector_start and
selector_parked (0) and selector_pulse (at least 0.35 T). The buffer figures have no row: the
loop plan gives 25 ps of duty error to ring, buffer and selector together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shortest lane pulse (T)
     - Bad moves, start phase, parked pulses
     - Buffer high time less T/2, worst (ps)
     - Buffer step error (ps)
     - Verdict
   * - ss_cold
     - 0.3602
     - 0, 0, 0
     - -1.32
     - 0.00
     - meets
   * - ff_hot
     - 0.3986
     - 0, 0, 0
     - -6.06
     - 0.00
     - meets
   * - ss_rc_low
     - 0.3747
     - 0, 0, 0
     - +0.36
     - 0.00
     - meets
   * - ff_rc_high
     - 0.3948
     - 0, 0, 0
     - -0.36
     - 0.00
     - meets
   * - tt / ss / ff
     - 0.3841, 0.3747, 0.3948
     - 0, 0, 0
     -
     -
     - CI run of 5bf283f

ss_cold gives the shortest lane pulse of any corner, 0.0102 T above the row.

Loop filter
-----------

R, C1 and C2 are fitted to the admittance of the model bench's filter deck at vmid (commit
a439845, schematic), with the model bench's own functions run at each corner C:

.. code-block:: python

   from phasering import spice
   from phasering.benches import model, ringruns

   folder = spice.work_folder("filter", C)
   levels = ringruns.bias_levels(folder, C)
   spice.run(folder, "filter", model.filter_deck(C, levels["vmid"]))
   r_ohm, c1_f, c2_f, misfit = model.filter_parts(folder)

The loop plan lets the pump current track 1/R, so Icp R should hold still, and R C1 may move by
1.8:1 over corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - R (kOhm)
     - C1 (pF)
     - C2 (pF)
     - Icp R from the chargepump bench (mV)
     - R C1 (ns)
   * - ss_cold
     - 8.021
     - 67.32
     - 2.274
     - 151.0
     - 540
   * - ff_hot
     - 6.633
     - 53.06
     - 1.790
     - 150.8
     - 352
   * - ss_rc_low
     - 6.531
     - 53.06
     - 1.790
     - 156.4
     - 347
   * - ff_rc_high
     - 8.146
     - 67.32
     - 2.274
     - 146.3
     - 548
   * - tt / ss / ff
     - 7.297, 8.695, 6.121
     - 60.00, 67.32, 53.06
     - 2.025, 2.274, 1.790
     - 149.8, 152.4, 149.5
     - 438, 585, 325

Over all seven corners R C1 spans 325 to 585 ns, 1.80:1, and Icp R 146.3 to 156.4 mV, so the
crossings stay inside the plan. The fit misses the admittance by at most 0.002 %.

Bias, detector and pump
-----------------------

The record of the earlier crossing runs on these blocks lies in the notes on the bias start-up
kick, the detector's start state and the follower gain, which cover some crossings and not all
four, so we ran them again.

``make deck DECK=benches/bias.sp CORNER=C``, ``make deck DECK=benches/pfd.sp CORNER=C``,
``make deck DECK=benches/chargepump.sp CORNER=C`` and ``python -m phasering.benches.pump --corner
C`` (commit a439845, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias: ibias_cp (uA), vlo / vmid / vhi (V), start-up from ramp / en (us)
     - Detector: reset pulse (ps), ref to up (ps)
     - Verdict
   * - ss_cold
     - 9.41, 0.502 / 0.853 / 1.204, 2.15 / 0.80
     - 340.9, 279.8
     - meets
   * - ff_hot
     - 11.19, 0.493 / 0.837 / 1.182, 1.31 / 0.53
     - 237.8, 201.5
     - meets
   * - ss_rc_low
     - 11.96, 0.518 / 0.880 / 1.243, 1.37 / 0.55
     - 332.5, 275.1
     - meets
   * - ff_rc_high
     - 8.95, 0.485 / 0.824 / 1.164, 1.90 / 0.54
     - 190.1, 173.7
     - meets
   * - tt / ss / ff
     - 10.22, 8.71, 12.17 and 0.496 / 0.843 / 1.190 at tt
     - 252.4 / 333.2 / 191.5, 214.6 / 285.3 / 166.0
     - reference

The bias starts from the supply ramp and from en at every crossing (its deck fails a start-up
over 3.5 us). The detector's pulse widths follow the offset at every crossing, 1.98 to 1.99 ns
wider at 2 ns than aligned.

The pump balance bench holds rows pump_balance (within 10 ps) and pump_gain (at most 20 %),
and the loop plan wants up and down currents within 5 % over 0.5 to 1.2 V. Before is the pump
of commit a439845, after the pump with the wider up-side switches (note on the up source out of
headroom at 1.2 V with the resistors low), run by hand from a copy of the tree with that change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Balance (ps), gain error (%), before
     - Balance (ps), gain error (%), after
     - Up against down, before / after (%)
     - Preset hold with 60 uA (mV), preset settling (ns)
     - Verdict
   * - ss_cold
     - -5.57, 7.8
     - -7.50, 6.2
     - 2.26 / 1.45
     - 6.04, 59.9
     - meets
   * - ff_hot
     - +9.04, 7.6
     - -6.17, 7.5
     - 5.12 / 3.90
     - 15.93, never within 10 mV from 0.3 V to vlo
     - 5 % match missed before, met after
   * - ss_rc_low
     - +31.23, 10.4
     - +6.07, 9.1
     - 12.53 / 4.03
     - 8.35, 56.3
     - missed pump_balance, mended
   * - ff_rc_high
     - -1.53, 10.3
     - -1.49, 10.2
     - 0.52 / 0.40
     - 3.68, 45.8
     - meets
   * - tt / ss / ff
     - -2.36, 8.4 / +8.57, 9.1 / -1.37, 10.3 (CI run of 5bf283f)
     - -3.46, 7.1 / -4.51, 9.0 / -1.53, 9.4
     - 1.50 / 0.90 at tt, 4.73 / under 5 at ss (test case), 0.79 at ff before
     - 4.93, 43.1 at tt
     - reference

The wider up switches carry more charge, and the reference spur at ff moved from -103.46 to
-94.30 dBc (``RING_NETLIST=build/extracted/ring.spice python -m phasering.benches.spur --corner
ff``, extracted ring, before and after the change), 59 dB inside the row's -35 dBc. The model
and inlock benches at ff gave 56.72 deg of phase margin and 1.35 % of model error after it,
against 56.70 deg and 1.11 % before.

The chargepump bench's up against down figure is its largest relative difference over the
sweep from 0.5 to 1.2 V, and the same case runs in tests/test_crossings.py at ss_rc_low,
ff_hot and ss. The preset hold and settling figures have no row. At ff_hot the preset to vlo
from 0.3 V ends 10.8 mV from the level at 150 ns in this bench, which is the preset_low miss of
the preset bench.

Control logic
-------------

The flow bench's two Liberty corners are slow at 100 C, 1.60 V and fast at -40 C, 1.95 V. We ran
the same flow with the kit's slow library at -40 C, 1.60 V and its fast library at 100 C, 1.65
V, the nearest to 1.71 V that the kit holds (a copy of flow/config.mk with the two library
lines changed, OpenROAD-flow-scripts from FLOW_HOME, one core, commit a439845). The route had
no violation, setup slack was 0.35 ns at the slow corner and hold slack 0.13 ns at the fast
corner (0.27 and 0.11 ns at the flow bench's own corners), and the cell area was 15668.8 um2
against 15064.

Not run
-------

- The ring bench, the model bench and the benches of the closed loop were not run at the
  crossings. They are the longest benches, and at ss_cold and ss_rc_low the extracted ring does
  not reach 800 MHz, where they take their figures.
- The spacing bench under mismatch and the drift bench were not run. The drift bench already
  spans -40 C at 1.71 V and 125 C at 1.89 V at each process corner.
