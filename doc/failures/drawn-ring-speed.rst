Drawn ring too slow for 800 MHz
===============================

The drawn ring reaches 800 MHz only at ff. With the layout of commit c2841d0 the ring-alone bench
at tt finds band 0 at 571 MHz at 0.85 V, and the ring runs at 733 MHz at vctrl 1.3 V, the top of
the bench's range (600 MHz at ss; at ff band 0 reaches 800 MHz at 1.02 V; ``signoff run
signoff/ring.toml -j 2``, extracted layout). The extracted ring runs at 0.51 to 0.60 of the
schematic at the same band and control voltage.

The first drawn ring (commit 153ffd4) reached 391 MHz at tt, 0.85 V. Its tile was 62.6 um wide
because every device terminal had its own met3 column and every net its own met2 track across the
tile, and each phase node carried 104 to 133 fF of wiring.

Cause
-----

Wire load, on the phase nodes and on the stage's inner nodes alike. The present tile (29.1 x 72.5
um, two halves about a met4 ring zone) carries 80 to 84 fF on each phase node and 14 to 17 fF on
xp, xn and rb, against the 18.7 fF of the estimate on a phase node and nothing on the inner nodes.
Taking the extracted capacitors of a group out of the tt probe deck shows where the speed goes
(band 0, 0.85 V, layout of commit e647ae3 at 596 MHz): 877 MHz without the phase nodes' wiring,
704 MHz without that of xp and xn, 660 MHz without that of the MIM bottom plates, 1174 MHz with no
wiring at all. A phase node's wire is set mostly inside its tiles: c runs from the switch pair in
the logic half across the 15 um ring zone to the keeper and band switches in the driver half and
down to the MIM units, and the phase wires of the folded order span up to four tiles (126.9 um).

Fix
---

Shorter c, xp and xn than this floorplan allows. The next layout should draw the switch pair,
keeper, band switches and MIM units together beside one half, with the ring zone on the far side
of the logic half, so that c no longer crosses the zone, and turn the four 4 um long keeper devices on end
to cut the tile's width towards the 20 um pitch of the estimate. The loop is then designed from
the drawn ring's measured oscillator gain.

Phase spacing
-------------

At ff, where band 0 reaches 800 MHz, the spacing error is 14.48 ps against the row's 12 ps, with
settled steps from 125.2 to 153.9 ps. The schematic gives 0.016 ps.

The error comes from the phase nodes' wiring, which is unequal in total and in how it divides
between ground and coupling. We traced it by subtraction: the ring-alone spacing deck of the
extracted ring is rerun with its capacitors changed one way at a time, each run 48 ns at band 0,
vctrl 1.0207 V, ff, without mismatch. The figures below come from ``make draw`` and ``python -m
phasering.benches.subtraction --corner ff --band 0 --vctrl 1.0207`` on commit 9138335, whose layout
is that of commit c2841d0 (extracted, not a sign-off figure). Run without ``--band`` and
``--vctrl``, the script finds the same operating point as the ring-alone bench.

.. list-table:: Ring-alone deck at ff, band 0, 1.0207 V, extracted layout of commit c2841d0
   :header-rows: 1

   * - Extracted capacitors
     - Frequency (MHz)
     - Settled steps (ps)
     - Spacing error (ps)
   * - as extracted
     - 795.6
     - 125.18 to 153.86
     - 14.48
   * - every phase node brought to the largest total (83.66 fF) by a capacitor to ground
     - 792.8
     - 138.15 to 141.86
     - 2.01
   * - as above, with every coupling capacitor moved to ground on both its nets
     - 715.2
     - 155.17 to 155.55
     - 0.19

An earlier subtraction by hand on the same deck gave 14.46, 2.00 and 0.19 ps. The 14.48 ps
above is the ring-alone bench's own figure.

.. list-table:: Extracted wiring on each phase node (fF), same run
   :header-rows: 1

   * - Node
     - Total
     - To vdd and vss
     - To other phases
     - To other nets
     - Added to equalise
   * - p0
     - 79.83
     - 31.09
     - 6.19
     - 42.55
     - 3.83
   * - p1
     - 83.42
     - 36.59
     - 4.98
     - 41.86
     - 0.24
   * - p2
     - 83.66
     - 36.55
     - 5.32
     - 41.79
     - 0
   * - p3
     - 83.46
     - 35.42
     - 5.13
     - 42.91
     - 0.20
   * - p4
     - 83.63
     - 35.32
     - 5.40
     - 42.91
     - 0.03
   * - p5
     - 83.46
     - 34.45
     - 5.17
     - 43.84
     - 0.20
   * - p6
     - 83.48
     - 34.41
     - 5.22
     - 43.84
     - 0.19
   * - p7
     - 80.77
     - 30.88
     - 6.24
     - 43.64
     - 2.89
   * - p8
     - 83.48
     - 35.72
     - 5.04
     - 42.72
     - 0.18

The lines of p0 and p7 run over the V2I, so they carry 3.8 and 2.9 fF less than the largest,
while the other seven lie within 0.24 fF of each other. Equalising the totals takes 12.5 of the
14.5 ps away, about 3 ps of step error for each fF of imbalance at ff. The 2.0 ps left comes from
the coupling: with equal totals, p0 and p7 still couple 6.2 fF to other phases against 5.0 to
5.4 fF on the others, and their share to ground is 3 to 6 fF lower. A coupling capacitor loads its
node by how far its neighbour moves at the same time, so equal totals with a different split still
give different delays. With the coupling grounded as well the steps lie within 0.4 ps of each
other. Note that grounding every coupling slows the ring to 715 MHz, so the last figure is taken
at a lower frequency than the other two.

The stages' inner nodes are not part of the error. The same run gives each stage the same wiring
on them to within 0.25 fF (xp 13.96, xn 13.98 to 14.00, rb 16.57, pm 14.91 to 15.15, nm 19.65 to
19.88, bottom plates sb0 11.52 to 11.55, sb1 14.32 and sb2 19.48 to 19.49 fF).

The next ring must therefore meet two things on its extraction before its spacing is judged:

- the nine phase nodes' total wiring within about 0.1 fF of each other, which at about 3 ps/fF
  keeps this share of the systematic error near 0.3 ps, inside the 0.5 ps target;
- every phase line with the same neighbours at the same spacing along its whole length, so that
  its coupling to the other phases, to the bottom plates and to the inner nodes it passes
  matches as well as its total. Equal totals alone left 2.0 ps here.

The subtraction script prints both tables for any extraction, so each new layout is checked with
it before the ring-alone bench is run.

Two-row ring
------------

The ring was redrawn in two rows about a phase channel, with the switch pair, keeper, band switches
and MIM units in the half that faces the channel, so c, xp and xn stay inside it (layout notes,
Floorplan and Stage tile). The nine phase nodes now carry 82.85 to 82.86 fF, and the step error
without mismatch is 0.312, 0.364 and 0.332 ps at tt, ss and ff (``signoff run signoff/ring.toml -j
2`` at commit eb823a9, extracted layout). The uneven steps of the first drawn ring came from its
unequal phase nodes and coupling, and matching the nodes removes them.

The speed is not fixed. Band 0 at 1.2 V reaches 672.7, 555.6 and 842.4 MHz at tt, ss and ff, 0.47
to 0.48 of the schematic, against 880 MHz at ss. Holding c, xp and xn in one half makes that half
26 devices wide and moves the stack breaks and long keeper devices into the other half, so rb, the
stack nodes and the keeper's inner nodes gain more wiring than c loses. Six layouts and a raised
starving current (layout notes, Attempts on the speed target) left the tile alone between 547 and
590 MHz at ss. The enable gates drive xp, xn and rb without starving, so a larger starving current
gains little (619 MHz at twice the V2I's output mirror). With only the generated devices' own
metal on its nets and no wiring, nine tiles would run at 855.6 MHz at ss in band 0 at 1.2 V, so
880 MHz needs a faster stage as well as a better layout (layout notes, Attempts on the speed
target).

The next step was a tile whose inner nodes are wired locally, in place of a met3 stub and a met2
track for every terminal.

Locally wired tile
------------------

The tile was rewired so that a net leaves its row only where it must (layout notes, Stage tile).
Neighbouring stripes of one net are joined on met1, a net inside a joined run gets no stub, stubs
leave from the tops of the stripes, nets whose spans lie apart share a channel track, and the rows
are lower, with more fingers. Nine copies of the tile alone run at 625.2 MHz at ss in band 0 at
1.2 V, against 565.9 MHz for the two-row tile. The extracted ring reaches 744.8, 614.6 and 933.7 MHz
at tt, ss and ff, 0.52 to 0.53 of the schematic, its phase nodes carry 69.63 fF and match to
0.010 fF, and the step error without mismatch is 0.291, 0.465 and 0.306 ps (``signoff run
signoff/ring.toml -j 2`` at commit b0238b7, extracted layout).

A first version had its MIM arrays from 12.5 um in, with the bottom plates 1.2 um from the tile's
right edge (commit c5a5491). It ran as fast, but its step error rose to 1.2 to 1.3 ps at every
corner, because a plate beside the next tile's f port loads the stages at the ends of each row
differently. The arrays now end 4.8 um short of the edge.

The speed is still not fixed. The wiring adds 635 ps to the schematic's period at ss against the
145 ps budget, and no band reaches 800 MHz at tt or ss, so spacing_drawn is still measured at ff
only and the wrap-around fault still cannot be shown caught. Every net that crosses a row keeps a
stub and a track, and every net that crosses between the halves a met4 column, and the generated
devices' own metal alone would still leave the tile at 855.6 MHz at ss. The stage itself must get
faster before the drawn ring can meet 880 MHz at ss.
