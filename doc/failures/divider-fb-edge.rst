Static offset from the divider's slow fb edge
=============================================

The divider's fb output is one NAND2 after the retiming flip-flop, and it drives the detector's
fb input through 15 fF of loop wire. The detector's dn flip-flop clocks from fb through two
inverters, and its delay from the fb pin grows with the time that fb takes to rise.

What the whole deck showed
--------------------------

The whole transistor deck started in lock at tt (band 2, vctrl 0.874 V, reference 300 ps early
at the release) ended its 30 cycles at -54.8 ps with ngspice's default tolerances and at -70.7 ps
with chgtol 1e-16, both with 25 ps steps. Neither is a static offset. At the end of both runs C1
still holds 0.7 to 0.8 mV more than the ring needs for 800 MHz and loses 11 to 17 uV a cycle, and
the error is at the far end of the loop's undershoot after the 300 ps start. The settling tail
decays with R C1 (438 ns), so a run of 30 cycles cannot show where it ends.

We therefore read the static offset from the net charge that the pump leaves on the filter in
each cycle (C1 times the change of the zero node plus C2 times the change of vctrl, sampled 1 ns
before each reference edge) against that cycle's phase error. The charge is a straight line in
the error, and the error at which it crosses zero is the static offset. The two runs above give
-22.5 ps and -21.1 ps, and the same deck with the four selectors cut to their phase-line load
gives -21.8 ps (default tolerances) and -20.8 ps (chgtol 1e-16). The tolerances move the
transient, not the static offset.

Contributions
-------------

Short runs of the pump balance deck at tt and 0.874 V, 11 skews from -45 to +5 ps, split the
offset. Each row adds one part of the loop to the row above it.

.. list-table:: Skew of zero net charge at tt, 0.874 V (schematic)
   :header-rows: 1

   * - Deck
     - fb rise, 20 to 80 % (ps)
     - zero charge (ps)
     - change (ps)
   * - ideal 100 ps ramps on ref and fb, pump output held
     - 60
     - -0.8
     -
   * - fb from the divider, clocked at 800 MHz through a phase buffer
     - 105
     - -19.1
     - -18.2
   * - the divider's lock window on up and dn
     - 105
     - -21.2
     - -2.1
   * - the loop filter in place of the held output
     - 105
     - -21.3
     - -0.1
   * - whole deck with the selectors cut, chgtol 1e-16
     - 106
     - -20.8
     - +0.5

The slow fb edge accounts for 18 ps. With it the detector's dn follows fb by 242.6 ps, against
224.4 ps with the ideal edge, while up follows ref by 220.3 ps in both. The lock window's inverters
load up and dn alike and add 2 ps. The pump's switch charge and its amplifier's recovery on the
real filter, and the loop wires, move the offset by less than a picosecond.

Cause
-----

fb rose through a single 1.68 um PMOS, which gave it 105 ps from 20 to 80 % at tt, 124 ps at ss
and 94 ps at ff, against 60 ps for the reference. The pump balance bench drove fb from an ideal
100 ps ramp and so did not see this, which is why it put the balance at -2.4 ps while the loop
settled near -21 ps.

Fix
---

The NAND2's fb pull-up (the lateb input) is now 4.2 um. fb rises in 52 ps at tt, 67 ps at ss and
42 ps at ff, and its rising edge comes 25 to 27 ps earlier after the clock. Its falling edge,
which only the control logic reads, slows from 62 to 68 ps at tt. In lock the ring's phase now
sits 25 ps later against the reference, so the lock window's sampling edges move by that much
against up and dn. The pump balance deck with this divider and its lock window puts the balance
at -3.4 ps at tt and 0.874 V.

.. list-table:: Static offset of the whole deck with the selectors cut, chgtol 1e-16, 25 ps steps (schematic)
   :header-rows: 1

   * - Corner
     - before (ps)
     - after (ps)
   * - tt
     - -20.8
     - -3.3
   * - ss
     - -33.5
     - -10.9
   * - ff
     - -10.2
     - +3.1

With the default tolerances the same deck at tt gives -3.3 ps after the fix, against -21.8 ps
before.

A form of the pump balance bench that drives fb from the divider as the pll does was run at tt,
ss and ff after the fix: the divider ran at N = 8 from an ideal 800 MHz clock through a phase
buffer and one phase-bus line, its lock window loaded up and dn, and the reference moved against
fb, read at the pins. It put the balance at +0.94, -3.44 and +0.43 ps at tt (0.5, 0.85 and
1.2 V), -8.86, -11.79 and +1.21 ps at ss and +7.79, +3.19 and +5.04 ps at ff, with gain errors of
8.0, 9.2 and 8.5 %. The ss figure at 0.85 V lies outside the 10 ps of the balance row. A 6.3 um
pull-up moved it to -7.1 ps but ff at 0.5 V to +10.7 ps, so the fb edge alone cannot hold both
ends, and the rest of the spread is the pump's own dependence on vctrl. That form of the bench
took 26 to 35 minutes a corner, since the divider's clock sets its time step, against about two
for the bench in CI. The bench in CI therefore still drives fb from an ideal 100 ps ramp, which
the fixed fb edge now resembles, and signoff/pending lists the divider-driven figures.

Runs
----

- The whole-deck convergence study at tt, settings coarse and charge, 30 cycles (schematic),
  read again for the charge per cycle.
- ``python -m phasering.benches.offset --corner CORNER --setting charge|coarse``, which runs the
  deck with the selectors cut for 25 cycles from the convergence study's lock point and prints
  static_offset_ps. After the fix at tt it gave -3.3 ps with both settings. The other figures of
  the static-offset table, and -21.8 ps with the default tolerances before the fix, are the same
  deck and the same reading run from a study script at tt, ss and ff, which gave -3.2 ps at tt
  with chgtol 1e-16 after the fix (schematic).
- Short runs of the pump balance deck at tt and 0.874 V with ideal and divider-driven fb, with and
  without the lock window and the filter, before and after the fix (schematic).
- ``python -m phasering.benches.pump --corner CORNER`` at tt, ss and ff after the fix (schematic),
  tt before KLU was set in its deck and ss and ff with it.
- Short runs of the pump balance deck with a 6.3 um pull-up at ss, 0.85 V and ff, 0.5 V (schematic).
