Drawn ring too slow for 800 MHz
===============================

The first drawn ring does not reach 800 MHz in any band. With the layout of commit 153ffd4 the
ring-alone bench at tt finds band 0 at 391 MHz at 0.85 V, and the ring runs at 520 MHz at vctrl
1.3 V, the top of the bench's range (428 MHz at ss and 653 MHz at ff; ``signoff run
signoff/ring.toml -j 2``, extracted layout).
Earlier layouts reached 399.8 MHz in one row (commit 4c0dd96) and 479 MHz in two rows with the
ports taken up at the tile's left end (commit 201cc5e), both with the bench of commit 201cc5e
(``signoff sim signoff/ring.toml ring_alone --corner tt``).

The cause is wire load. Each phase node carries 104 to 133 fF of extracted wiring, against the
18.7 fF of the estimate, and 12 to 31 fF of it is coupling to other phase nodes. The tile gives
every device terminal its own met3 column and every net its own met2 track across the tile, so its
width is set by the number of terminals, not by the devices. The tile is 62.6 um wide against the
20 um pitch that the estimate assumed, a phase wire spans up to four pitches, and the f, r and c
tracks of a stage run side by side across its tile. The stage's inner nets (xp, xn, rb and the
stacks) carry the same long tracks, which slows the stage as well.

The fix is the floorplan that the estimate was made for, not yet drawn: four device rows in a
tile about 20 um wide, the MIM units stacked above, series and shared nodes joined in diffusion
or met1 beside their devices instead of through the channel, and the phase wires spaced or
shielded. The loop is then designed from the drawn ring's measured oscillator gain.
