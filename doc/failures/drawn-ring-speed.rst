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
settled steps from 125.2 to 153.9 ps. The schematic gives 0.016 ps. The phase loads differ by 5 %
and the phases no longer couple through the zone, so neither explains the uneven steps, and their
cause is still open.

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

The next step is a tile whose inner nodes are wired locally on li and met1, with devices that
share their diffusion, in place of a met3 stub and a met2 track for every terminal. Until the ring
reaches 800 MHz at tt and ss, spacing_drawn is measured at ff only, and the wrap-around fault
cannot be shown caught.
