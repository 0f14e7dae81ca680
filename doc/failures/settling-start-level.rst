Loop closed from the far end of band 0
======================================

What was seen
-------------

The sequencer recounts an end band with vctrl preset to that end (vhi in band 0, vlo in band 7)
and then closed the loop from there. The settling run and ``make loop`` closed it from vmid, so no
transistor run showed what the logic did. At tt the 800 MHz band is band 0, which runs at
817 MHz at vmid (0.843 V) and 1081 MHz at 1.2 V, next to vhi at 1.190 V (band and fit runs of
the loop bench at tt in the clean-clone CI run of commit 7c7ed87, which did not finish). Closing
from vhi left the loop a 35% pull-in where a 2% one was on offer.

Cause
-----

The recount only checks that the end band still reaches the target. Its preset was left in
place when the loop closed, whichever level the loop would have settled from sooner.

Fix
---

The sequencer closes from the end level only when the recount came strictly nearer the
window than the band's count at vmid. Otherwise it presets vctrl back to vmid for eight
cycles and closes from there. The settling run and ``make loop`` now start from the level this
rule picks, from the transistor ring's frequencies at vmid and at the end level.

At ss band 0 runs 11% slow at vmid and 11% fast at vhi. From the loop bench's transistor runs
the counts are 57 at vmid and 71 at vhi against a window of 64, a tie, so the settling run
closes from vmid as before. A settling run from vhi at ss (the settling deck alone, on the ss fit
runs of the same CI run) locked after about 318 cycles and held 42 of 360, against 64 held from
vmid. Either way the ss pull-in is slow because of the ss band plan, which is taken up with the
ring's margin before drawing.

Runs
----

- Logic bench (``make logic``, all twelve cases): 631 checks, 0 failures, 0 unknowns.
- Cold start through the logic runner on the fitted models in tests/cases (model figures):
  6.785, 7.425 and 5.665 us at tt, ss and ff before, 6.495, 7.115 and 5.465 us after.
