Ring: spacing residue after a reset start
=========================================

Started from rst, the ring holds its four tokens in one burst and spreads them within about
20 ns, but a residue with alternating spacings decays very slowly. At tt in band 0 with vctrl
0.85 V the nine spacings were 119.5 to 128.1 ps at 20 ns and 120.9 to 128.9 ps at 240 ns, against
T/9 = 125 ps. At 800 MHz (band 1, vctrl 0.87 V) they are 135.1 to 142.5 ps against 138.6 ps after
80 ns.

The spacing bench starts with the tokens evenly spread, so this residue does not reach it. The
band deck reports the spacings after a reset start, and they carry this residue.

Runs: ring band deck at tt, band 0, vctrl 0.85 V, 250 ns with edges every 40 ns; band 1,
vctrl 0.87 V, 80 ns.
