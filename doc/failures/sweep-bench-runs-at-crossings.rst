Bench runs at the crossings
===========================

The first runs of make sweeps on the extracted ring stopped on run lengths and a fixed divider
ratio rather than on the loop. Each failure and what was done about it is listed below.

What failed
-----------

- The model bench's step run divided by 8 whatever the step's N. With the step at 600 MHz for
  N = 6 at ss_rc_low the divided clock runs at 75 MHz, and the step run gave one fb edge before
  its vctrl step, so the bench stopped on "the divider gave 1 rising edges before the step" (make
  sweeps at commit 948e47d, stopped after 25 minutes). The step at N = 7 at tt, N = 6 at ss and
  the loop bench below N = 8 would have run with a divided clock of 87.5 MHz or slower as well.
- At ss_cold (ss, -40 C, 1.71 V) the model bench's band runs (16 ns, read over the last two
  periods) hold two rising edges of band 7 at 0.5 V, which runs near 156 MHz and starts its first
  period 7.2 ns after reset. The bench stopped on "2 rising crossings, need 3 for 2 periods", so
  the crossing has no loop model, no margins and no cold start or relock.
- At ss_cold the loop bench's band choice reads four periods from 20 ns runs at vmid. Bands 6 and
  7 run at 262 and 247 MHz there (vmid 0.853 V) and give four rising edges, so the bench stopped
  on "4 rising crossings, need 5 for 4 periods" before its settling run.
- At ff_rc_high for N = 7 the loop bench's settling run held 10 cycles in lock against the 20 of
  row lock_corners (make sweeps at commit b4bfca8). The loop locks at 2.50 us, and the model
  follows it (2.53 us), but the bench steps the reference at cycle 260, 2.6 us after the release.

Cause
-----

The step deck was written for the 800 MHz lock point and held n0 and n1 high. The band runs'
lengths were set from the slowest point of the extracted ring at ss (benches on the drawn ring),
and the cold crossing with low supply is slower than that. The settling run's step cycle was set
for bands within 4% of 800 MHz at vmid. For 700 MHz at ff_rc_high the nearest band at vmid is
band 0 at 622.7 MHz, 11% slow, and the end-band recount keeps the vmid preset, so the pull-in
takes 2.5 us.

Fix
---

- The step deck and its divider delay take the step's N (ringruns.step_deck and step_figures,
  commit b4bfca8), so the divided clock stays near 100 MHz at every N. N = 8 stays the default,
  and the decks of every bench in CI are unchanged.
- The run lengths at ss_cold are not changed. Longer band runs would add to the model, loop,
  inlock and lanes benches at every corner in CI, which is over its time budget already (pending
  row ci-bench-time). A band run whose length follows the slowest band's expected period would
  serve both; until then the cold crossing is recorded as failed with this reason.
- The settling run's length is not changed either, for the same budget. A step cycle taken from
  the pull-in that the model predicts for the band and preset would hold the row's 20 cycles at
  every N.
