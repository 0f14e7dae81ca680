Selector: jam-latch keepers held the flops
==========================================

The first selector used jam latches (a minimum pass gate writing into a node held by a weak
inverter of L = 1 um). With en held high the lane never started: out stayed at 0 V and the
enable of phase 0 never rose.

The kit's pfet_01v8 has a high threshold, so a minimum pass gate writing through a second
pass gate (mux and master) could not pull the master node past the inverter trip point
against the keeper. A flop test with the data driven through two pass gates failed at tt, ss
and ff with keepers of L = 1, 2 and 4 um.

We dropped the ratioed keepers. Latches whose clock never stops for longer than half a lane
period are dynamic, latches that must hold while the lane is parked or while no move is made
have clocked feedback, and reset acts through the feedback gate (a NAND or NOR in place of
the feedback inverter), so no device fights another.

Run: steady-state deck with nine pulse-driven phases into one selector, en high, tt, 800 MHz
(schematic), and a single-flop capture deck at tt, ss and ff.
