Selector: stack position set the phase step
===========================================

Bench selector.sp at tt, 800 MHz (schematic) counted 6 bad moves out of 18. Every move went
the right way with no missing or extra edge, but the stretched or shortened period was
0.127 T to 0.13 T for most moves and 0.06 T for moves across a group boundary, against T/9 =
0.111 T. The lane high time also changed with the phase, from 0.494 T to 0.529 T.

The OR of the nine terms was a NAND3 per group of three phases and a NOR3 over the groups.
Only one input of each switches, and the delay through a stack depends on how far the
switching device sits from the output, because the internal nodes below or above it have to
move as well. Each phase therefore had its own selector delay, up to about 30 ps apart.

Both gates now use three rotated stacks (input orders abc, bca and cab at a third of the
width each), so every input sees the same devices at every position and all nine phases have
the same path.
