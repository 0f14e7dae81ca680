Drawn ring too slow for 800 MHz
===============================

The first drawn ring does not reach 800 MHz in any band. With the layout of commit 201cc5e the
ring-alone bench at tt finds band 0 at 354 MHz at 0.85 V, and the ring runs at 479 MHz at vctrl
1.3 V, the top of the bench's range (``signoff sim signoff/ring.toml ring_alone --corner tt``,
extracted layout). The one-row layout of commit 4c0dd96, run with the same bench, reached
399.8 MHz.

The cause is wire load. Each phase node carries 123 to 147 fF of extracted wiring, against the
18.7 fF of the estimate, and 23 to 45 fF of it is coupling to other phase nodes. The tile gives
every device terminal its own met3 column and every net its own met2 track across the tile, so its
width is set by the number of terminals, not by the devices. The tile is 62.6 um wide against the
20 um pitch that the estimate assumed, a phase wire spans up to four pitches, and the f, r and c
tracks of a stage run side by side across its tile. The stage's inner nets (xp, xn, rb and the
stacks) carry the same long tracks, which slows the stage as well.

The fix is the floorplan that the estimate was made for, not yet drawn: four device rows in a
tile about 20 um wide, the MIM units stacked above, series and shared nodes joined in diffusion
or met1 beside their devices instead of through the channel, and the phase wires spaced or
shielded. The loop is then designed from the drawn ring's measured oscillator gain.
