Lock window far wider than the lock definition
==============================================

The lock-window circuit judged up and dn on ring clock edges. up had to be low on the rising
edge one period before the fb launch, and up and dn low on the falling edge one and a half
periods after it. At tt, 800 MHz, N = 8, this left lockwin set from about 1.7 ns leading to
1.1 ns lagging (note Lock window closed early on the lagging side), against the loop's
lock definition of 50 ps, so the lock flag could rise with over a nanosecond of phase error
left. The lockwin bench tried only 5 ns ahead, aligned and 5 ns behind, so it would have passed
any window up to 5 ns wide.

A clock edge only tells whether both detector pulses have ended before it. The window was
therefore as wide as the time from the detector's edges to that clock edge, a large part of the
1.25 ns period, and not a delay of the size of the lock definition.

We dropped the ring-edge samples and now compare the two detector edges with each other. Each of
two flip-flops is clocked by a delayed copy of one detector output and samples a slower copy of
the other, so it is set when the other output rose earlier by more than the difference of the
two delays. lockwin is set when neither flip-flop is set and up and dn are low at the same
falling clock edge as before, so the flag's timing at the control logic and its reset are
unchanged.

- With a fast clock copy the edge is a difference of gate delays that all slow down together at
  ss. The clock copy therefore passes a long nfet stage (L = 0.5 um), whose delay spreads more
  over the corners than that of the data copy's long pfet (L = 0.4 um) with its gate load, so
  the difference spreads less than either.
- The detector's dn rises after its up for aligned inputs, by 10 ps at ss, 3 ps at tt and under
  1 ps at ff (up_s and dn_s of ``signoff sim signoff/pll.toml lockwin --corner ss``, commit c4b15aa),
  which widens the lagging side. The gate load on the dn copy is about 10% smaller than on the
  up copy.
- The clock copy must rise while the other output's data copy is still high, and the
  detector's reset pulse ends that output, so the clock delay must stay below the reset pulse.

The outer edges now lie between 86 and 126 ps at tt, ss and ff, and the inner edges between 75
and 105 ps (Control logic, Lock window). ``make deck DECK=benches/lockwin_edges.sp`` at each
corner (schematic, commit c4b15aa) also gives the clock delay against the reset pulse, and how
long the data copy stays high after the flip-flop clock with the reference 160 ps ahead of or
behind fb.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock delay, up / dn (ps)
     - Reset pulse (ps)
     - Data copy high after the clock, ahead / behind (ps)
   * - tt
     - 187.1 / 187.9
     - 253.1
     - 148.9 / 173.4
   * - ss
     - 266.1 / 267.5
     - 336.1
     - 171.9 / 199.5
   * - ff
     - 138.9 / 139.5
     - 192.0
     - 122.2 / 143.7

The lockwin bench gained four rows on offsets just inside and just outside these edges
(Control logic, Lock window), and all seven of its rows were met at tt, ss and ff (``signoff sim
signoff/pll.toml lockwin --corner tt``, and ss and ff, commit c4b15aa, schematic).
