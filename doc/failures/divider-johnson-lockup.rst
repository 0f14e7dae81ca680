Lock-up states of the divider's twisted-ring counter
====================================================

The divider counts with a four-stage twisted-ring (Johnson) counter whose
length is set by n1 and whose odd lengths drop one state through the
feedback gate. The plain even lengths (N = 6 and 8) have parallel cycles of
illegal states: 010 and 101 alternate at N = 6, giving fb at a quarter of the
clock, and an eight-state illegal cycle at N = 8 gives several fb pulses a
period. The counter can enter them when N is rewritten while the clock runs
(for example a 011 state of N = 5 becomes 0110 at N = 8).

This was found by stepping the next-state equations from all sixteen states
at each N, before any transient was run, so no bench shows it.

The third stage now takes d2 = j1 and (j0 or j2) instead of j1. The legal
sequences are unchanged, and every state reaches the legal cycle within a
few clock periods at each N. Reset still starts the counter at 0000.
