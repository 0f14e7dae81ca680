Lanes bench four times slower at ff
===================================

The lanes bench took 16, 14 and 51 CPU minutes at tt, ss and ff. Each lane run took 4 to 5
minutes at tt and ss, and 21 to 23 minutes at ff. The ring, the step and the run length hardly
differ between the corners, so the time went into the solver.

Cause
-----

We ran the first 60 ns of the N = 8 lane deck with ``rusage all`` after the transient.

.. list-table::
   :header-rows: 1

   * - Deck, 60 ns of N = 8
     - Time points
     - Rejected
     - Newton iterations
     - CPU seconds
   * - tt, lumped clock inverters
     - 2461
     - 4
     - 13200
     - 89
   * - ff, lumped clock inverters
     - 4617
     - 961
     - 65350
     - 462
   * - tt, split clock inverters
     - 2461
     - 4
     - 12382
     - 96
   * - ff, split clock inverters
     - 2721
     - 209
     - 16332
     - 118

At ff about one time point was rejected per phase edge, from the first ring cycle on, and every
time point took about 14 iterations against 5 at tt. Matrix load took four fifths of the time at
both corners, so the factorization was not the cost. In runs of the first 5 ns at ff, neither
itl4 (4 or 40), gmin = 1e-10, rshunt = 1e10, the default sparse solver nor gear changed the
iteration count by more than a third. The same deck at ff and 27 C took a quarter of the
iterations.

Removing parts of the other lanes' input loads found the device. The lanes bench stands for the
three other selectors on each phase line by one device of three times the width for each input
device. The nfet of the second clock inverter, 1.26 um wide, drives a clock node that carries
nothing but its own drains. At ff and -40 C that one device, nine times over, caused the excess
iterations. It was not a bin edge of the kit model: 1.25 um and 1.27 um behaved the same. Three
0.42 um devices in its place, as each selector has, brought the count down to that of the deck
without other-lane loads.

Fix
---

The two clock inverters of the other lanes are now three devices each at the selector's own
sizes. The and-or input pair stays lumped, since lumped it costs no extra iterations at ff. The
phase line still carries the inputs of three selectors, and the measured lane, ring and buffers
are unchanged. The old ff N = 5 time is of its deck run alone to the end.

.. list-table::
   :header-rows: 1

   * - Lane run
     - Before, s
     - After, s
   * - ff, N = 8
     - 1391
     - 373
   * - ff, N = 5
     - 1273
     - 485
   * - tt, N = 8
     - 295
     - 245
   * - tt, N = 5
     - 303
     - 285

The figures below are min_pulse_t in T. bad_moves, start_phase and park_edges stay 0 in every
run. The old ff figures come from the old decks run to the end, since the old ff bench was
stopped during N = 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff before
     - ff after
     - tt before
     - tt after
   * - min_pulse_t_n8
     - 0.3925
     - 0.3942
     - 0.3927
     - 0.3928
   * - min_pulse_t_n5
     - 0.3898
     - 0.3905
     - 0.4070
     - 0.4087
   * - min_pulse_t
     - 0.3898
     - 0.3905
     - 0.3927
     - 0.3928

The shifts of up to 0.0017 T come from the narrow devices' own model, not from the time step:
the new ff N = 8 deck at half the step gives 0.3943.

Runs: ``python -m phasering.benches.lanes --corner ff`` and ``--corner tt`` before and after the
change, and the lane decks alone in ngspice with ``rusage all`` after the transient (schematic).
