Phase margin at the top of the control range, hot with low supply
=================================================================

make sweeps at commit b4bfca8 on the extracted ring (sweep record, Run) gave phase margins below
the 50 degree row at the top of the control range in two crossings, both at 125 C and 1.71 V
with the low resistor and capacitor corner. The signed-off corners and ff_rc_high keep at least
58.4 degrees at 1.2 V.

What failed
-----------

- ff_hot: 44.4 degrees at 1.2 V in band 0 for N = 8, 46.7 to 47.3 degrees for N = 7 and 49.3 to
  49.9 degrees for N = 6 (bands 0, 1, 2 and 5). N = 5 keeps 52.5 degrees or more.
- ss_rc_low: 43.8 and 44.1 degrees at 1.2 V for N = 6, 46.1 to 47.2 degrees for N = 5. At the
  lock point itself band 1 for N = 6 has 47.7 degrees (1.151 V).
- The crossover at 1.2 V is 0.50 to 0.73 MHz, against 1.4 to 2.2 MHz at ff_rc_high.

Cause
-----

The ring's gain folds over near the top of the control range when the supply is low and the
die is hot. In band 0 Kvco/f falls from 0.77 per V at 0.5 V to 0.16 per V at 1.2 V at ff_hot,
and from 0.58 to 0.15 per V at ss_rc_low, against 0.65 to 0.43 per V at ff. The pump current
holds within 6% over the range, so the crossover follows Kvco down to 0.50 to 0.73 MHz. With the
low passives the filter zero (1/(2 pi R C1)) sits at 452 and 459 kHz, so the crossover lands on
the zero and gets only part of its phase lead, and the ring lag (3.0 and 3.4 ns) takes a little
more. ss folds as much (0.21 per V at 1.2 V), but its high passives put the zero at 272 kHz,
and it keeps 58.4 degrees.

Fix
---

No fix is made here, and no row judges the crossings, which are for runs by hand. The row's
margin is taken at both band ends as well as at the lock point, so moving the lock points alone
does not clear it. The ring's gain must hold up to 1.2 V at 1.71 V and 125 C, which asks for more
headroom in the V2I and the starving devices. That is the same stage and V2I work that the speed
target at ss asks for (layout notes, Attempts on the speed target). For N = 8 at ff_hot only band
0 reaches 800 MHz (811 MHz at 1.2 V), so the lock point itself sits in the fold (1.130 V) until
the ring is faster.
