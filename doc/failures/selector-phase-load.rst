Selector: phase line load changed with the lane
===============================================

In the whole transistor deck (``make loop CORNER=tt N=8``, schematic) the nine buffered phases
kept a steady spacing error of 5.1 ps with no mismatch, while the spacing bench gave 0.02 ps.
All four lanes ran on phase 0 in the deck, and the spacing bench loaded every phase with parked
lanes.

Each and-or input (XNA and XPA) had its gate on the phase line. In a lane that picks the phase,
pick_b swings against it, so the gate-to-drain capacitance of both devices carries twice the
swing. In a lane that does not pick it, pick_b stays high. A selector running on phase 0 drew
2.94 fF worth of charge per edge from that line against 2.27 fF parked (tt), so four lanes on
one phase made that phase late.

Every enable now buffers its tap through two inverters of its own (XNPB/XPPB, then XNP/XPP),
and this copy drives the and-or input of the phase and the enable's local clock. The phase line
sees only the first inverter, which switches every cycle whatever the lanes do, and every line
now sees 2.4 fF per selector at tt, ss and ff, running or parked. The copy is not taken from
the local clock, because the clocks of phases 0 and 4 also drive the en synchroniser. In a
chain with the old clock inverters, the eight pass gates of two synchroniser flops made the
clock 58 ps (rising) and 81 ps (falling) later at tt, and still 34 and 55 ps with the second
inverter four times wider, which would have moved the lanes on those two phases.

The copy puts two inverter delays in front of everything in the selector, the enables, the
synchroniser and the step request included, so every timing relation between them stays as it
was. The lane delay from the bus grows by 51 ps at tt, 67 ps at ss and 39 ps at ff. The first
inverter is 0.63/1.26 um, which keeps the lane duty of the old and-or input at every corner. At
0.42/0.84 um the lane high time fell by 12 ps at ss.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Before
     - After
   * - Largest edge-time difference of a buffered phase, four lanes on phase 0 against all parked, tt
     - 3.79 ps (phase 0)
     - 0.001 ps
   * - Charge per edge that one selector draws from a phase line, tt, parked / running on it
     - 2.27 / 2.94 fF
     - 2.40 / 2.40 fF
   * - Row selector_pulse (min_pulse_t) at tt, ss, ff
     - 0.4087, 0.3972, 0.4202 T
     - 0.4101, 0.4008, 0.4203 T
   * - Lane high time minus T/2 in the selector bench at tt, ss, ff
     - -0.1, +2.2, -9.5 ps
     - -0.8, -1.9, -8.7 ps
   * - Lanes bench at tt, N = 8 and 5: min_pulse_t, bad moves, start phase, park edges
     - not run
     - 0.3954 and 0.4106 T, 0, 0, 0

The edge-time figures come from a deck of nine pulse sources at 800 MHz with 100 ps edges,
each through 100 Ohm into a phase buffer, 30 fF of wire on every line and four selectors with
50 fF lane loads. It runs 30 periods at 1 ps steps once with en rising after rst, so that all
four lanes start on phase 0, and once with en held low, and compares the rising and falling
edges of each phase over the last ten periods. Before the change phase 0 moved by 1.7 ps
(rising) and 3.8 ps (falling), and phases 1 and 2 by 0.2 ps. The selector bench figures come
from ``signoff sim signoff/pll.toml selector --corner tt,ss,ff``. Its stand-in for the three
other lanes follows the charge per selector (6.5 fF before, 7.2 fF after), and the lane high
time is averaged over the lane pulses on a settled tap in its waveforms. The lanes bench
(``signoff sim signoff/pll.toml lanes --corner tt``) now loads every phase line with three
selector_phase_load, which hold the two copy inverters, and was run after the change only.
