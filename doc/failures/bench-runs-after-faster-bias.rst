Benches: runs cut too short after the faster V2I
================================================

The redesigned V2I settles in about 3 ns, so the ring runs of the ring, model, loop, lanes,
drift and spacing benches were shortened. The whole CI run of commit 825ad1c then failed on two
benches:

- The ring bench's new token kick near 500 MHz took its locate run from the 800 MHz kick, 18 ns,
  which holds only eight rising edges at 500 MHz against the ten it needs, so the bench exited
  at every corner after printing its band and 800 MHz figures. The kick now comes after at least
  twelve periods of the target (24 ns at 500 MHz), with a test.
- The drift bench's runs, cut from 40 and 48 ns to 32 and 36 ns, held only eight rising edges at
  ss for a band near 200 MHz at the bottom of its range at the cold and hot extremes. They are back
  at 40 and 48 ns.

The whole CI run of commit ac2859d passed both benches. The shortened runs of the other benches
gave the same figures in both runs.
