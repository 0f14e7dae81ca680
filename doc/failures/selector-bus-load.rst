Selector: unequal load on phase lines 0 and 4
=============================================

The charge drawn per edge by a parked selector was 7.3 fF on phase 0, 5.8 fF on phase 4 and
3.15 fF on every other phase line (tt, 800 MHz, schematic), because the en synchroniser took
its clock and its complement straight from those two lines. With four selectors on the bus
that is 16 fF more on phase 0, which would move that phase by several picoseconds against the
12 ps spacing row.

Each enable flop now buffers its tap through two local inverters, so the bus sees one
inverter and one NAND2 input per line, and the synchroniser is clocked from the local copies
of phases 0 and 4. Every phase line now sees 2.2 fF per selector at tt, ss and ff.
