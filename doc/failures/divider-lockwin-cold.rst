Lock window too wide at slow and cold
=====================================

At ss, -40 C and 1.71 V the lockwin bench sets the flag with the reference 154 ps ahead of fb
and 156 ps behind, where rows lockwin_lead_outside and lockwin_lag_outside want it clear
(``make deck DECK=benches/lockwin.sp CORNER=ss_cold``, commit a439845, schematic). The other
five rows are met, and all seven are met at ff, 125 C, 1.71 V and at both passive crossings.

The edges, from ``benches/lockwin_edges.sp`` at ss_cold and a copy of it with the stairs at 150
to 280 ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference ahead, outer / inner (ps)
     - Reference behind, outer / inner (ps)
     - Clock delay, up / dn (ps)
     - Reset pulse (ps)
   * - tt
     - 124.0 / 105.0
     - 105.4 / 94.9
     - 186.6 / 187.8
     - 249.9
   * - ss_cold
     - 214.2 / 194.6
     - 186.0 / 165.5
     - 236.7 / 237.4
     - 337.5

Cause
-----

Each edge is the data copy's delay to the flip-flop's trip point less the clock copy's delay.
The clock copy passes a long nfet and the data copy a long pfet, chosen because the nfet delay
spreads more over the locked corners, where the slow process is also hot, so the difference
spreads less than either. At ss and -40 C that compensation is gone. The clock copy is faster
there than at ss (236.7 ps against the 266.1 ps of the note Lock window far wider than the lock
definition), while the data copy takes 420 ps from up to half supply against 320 ps at tt. That
is 31 % more where the clock copy takes 27 % more (236.7 against 186.6 ps), so the difference
grows by about 37 %. The flip-flop's input stage also trips later at
the cold slow corner. In a copy of the edges deck that writes its waves, the flip-flop was set
at tt once upd stood at 0.89 V on the clock edge, and at ss_cold it stayed clear with upd at
0.87 V. On the slow upd ramp that threshold costs tens of picoseconds.

We tried an lvt pfet for the data delay in copies of the divider and the edges deck (not
committed). At L = 0.4 um the window closed at tt, and at L = 0.9 um it opened to about 145 and
125 ps at tt and stayed beyond 190 ps on both sides at ss_cold, so the data pfet's threshold is
not the lever.

Fix
---

Not made. Over the locked corners and the crossings the edges would have to stay between about
60 and 150 ps, and the spread from ff (64.8 ps inner, behind) to ss_cold (214.2 ps outer, ahead)
is 3.3:1. A window built as the difference of two delays of one kind, with a sharp edge into the
flip-flop so that its threshold costs little time, spreads about as a gate delay does (about
1.9:1 from ff to ss), which fits if it is centred near 100 ps at tt. The item stands in
signoff/pending as crossing-lockwin-ss-cold.
