Ring: Kvco/f across band 0 at ss
================================

Kvco/f must stay within 1.5:1 across a band. At ss the ring measures 0.67 per V at the bottom
of band 0 and 0.43 per V at the top, a ratio of 1.56:1, and 1.50:1 in band 1. Bands 2 to 7 at ss
are at 1.40 to 1.46:1, tt is at most 1.31:1 and ff at most 1.23:1.

The ring compresses at high current, most at ss (see the note on band 0 at ss), so the relative
gain falls toward the top of the band. The V2I already grows faster than linearly with vctrl. A
more convex V2I (smaller input device or lower fixed share) is the next step, since every corner
still has its higher Kvco/f at the bottom, and it was not run after the fourth round.

Runs: ring band deck at ss, bands 0 to 7, vctrl 0.5, 0.6, 1.1 and 1.2 V, 70 ns, last 30 ns
measured; Kvco/f from the 0.1 V differences at each end.
