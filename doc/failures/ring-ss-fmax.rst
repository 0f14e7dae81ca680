Ring: band 0 short of 1000 MHz at ss
====================================

The plan asks band 0 to reach at least 1000 MHz at vctrl 1.2 V at ss (1.71 V, 125 C, res and cap
high) on the schematic with wire loads. The ring reaches 960 MHz there, with the phase buffer
stand-in (inverter with 8 fF input driving 20 fF) on every output.

At ss the part of the stage delay that does not scale with current (the enable gate switching
and the charge dumped by the starving node) is largest, so extra current buys little speed and
costs Kvco/f flatness. Raising the mirror ratio from 17 to 20 gave 993 MHz but took the Kvco/f
ratio of band 0 at ss from about 1.5 to 1.7:1, and a ratio of 18 with the earlier V2I gave
1016 MHz with a span of only 1.27:1. We kept the ratio at 17. The row stays open.

Runs: ring band deck at ss, band 0, vctrl 0.5, 0.55, 1.15 and 1.2 V, mirror ratio 14, 17, 18 and
20; the final figure is from the same deck at vctrl 1.2 V, 70 ns, last 30 ns measured.

The redesign (ring token notes, Redesign) took band 0 at vctrl 1.2 V at ss to 1008 MHz by scaling
the driver and band load with the ring current and by widening the enable gates' break devices,
rather than by starving less.
