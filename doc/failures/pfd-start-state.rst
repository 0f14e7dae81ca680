Detector settling one period away from the intended offset
==========================================================

``benches/pfd.sp`` at ss, 1.71 V and -40 C (schematic) printed a dn pulse of
-1.65 ns for a reference leading by 2 ns, and the first lock-window bench
read lockwin = 0 at tt for a reference leading by 1 ns.

The detector has no reset input. In the first run the operating point left
the dn flip-flop set, and in the second the first fb edge came one period
before the first reference edge. Either way the detector settled into the
equivalent state with fb leading by 8 ns (or 9 ns), which is a valid steady
state for a constant offset, and it stays there.

Both benches now clear the two flip-flops with ``.ic`` on their inverted
outputs, and the lock-window bench starts the reference in the first fb
period. Any deck that starts the loop in lock (bench inlock) needs the same
start state.
