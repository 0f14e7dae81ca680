Spacing bench stopped by a shared operating point
=================================================

The spacing bench and the ring-alone bench both find their band by the control logic's search at
vmid and then take vctrl by one secant step towards 800 MHz. When the ring-alone bench moved its
copy of that step into ringruns, its extra return value (the lowest frequency seen, from which a
ring-alone spacing run takes its length) was merged into the spacing bench's operating point as
well. The spacing bench unpacks two values, so every one of its 20 samples stopped before its
run, and the clean-clone CI run of commit 11f943a ended with the spacing and spacing_stretch rows
unmeasured. The unit tests passed, because none of them called the spacing bench's operating
point.

Fix
---

- The spacing bench's operating point returns band and vctrl again (commit d7d6006), with two
  tests on a fake probe: one reads both values from a known table and one holds vctrl to the top
  of the control range.
- The search and the secant step are now written once (ringruns.secant_point), and each bench's
  operating point is a short call to it, so the two cannot drift apart again.

The two-core clean-clone run of commit b63c6ff then gave the same 20 spacing samples as before
(worst 11.022 ps at sample 5, schematic with estimated wires).
