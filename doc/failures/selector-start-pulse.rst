Selector: one lane pulse after rst with en low
=============================================

The lanes bench drives the selector from the ring itself. At tt (schematic) it counted one park
edge at N = 8 and at N = 5: the lane gave one full pulse about 3 ns after rst fell, several
periods before en rose, and then stayed low until en came. The selector bench had never shown
it, because its pulse sources keep the phases running through reset.

The first flop of the en synchroniser had no reset. The ring stops while rst_ring is high, so
that flop is not clocked in reset and keeps whatever it held before (en from before the reset,
or its power-up state). In the bench its operating point held 1 with en low. On the first ring
edges after reset the second flop, which reset had cleared, took that 1, the enables ran for one
cycle and the lane pulsed, and the next edges brought the real en through and parked it again.

The first flop is now the same clearing flop as the other two, so reset clears the whole
synchroniser whatever the clock is doing. The flop without reset had no other user and was
removed.

Run: `python -m phasering.benches.lanes --corner tt` before and after the change (schematic).
