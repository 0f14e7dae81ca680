Ring: power above the budget at 800 MHz
=======================================

The budget for ring and V2I is 1.6 mW at tt and 800 MHz. The ring takes 2.32 mW at 802 MHz in
band 1 (the band that the search picks) and 2.09 mW at 793 MHz in band 0.

Each stage switches about 50 fF on c (buffer stand-in 8 fF, wire and plate estimate 10.9 fF,
the next stage's inputs, its own switches and the band switches), and the two enable nodes and
the reverse inverter add about 45 fF more. At 771 MHz one stage drew 70 uA through its output
pull-up, 23 and 22 uA into the two enable nodes and 18 uA into the reverse inverter. The wider
enable stacks that brought the bands to 1.5:1 at ss cost about 14 percent of energy a cycle.

The row stays open. Narrower enable gates trade directly against the ss span and Kvco/f.

Runs: ring band deck at tt, band 1 vctrl 0.87 V and band 0 vctrl 0.75 V, 80 ns; device currents
from a scratch copy at tt, band 0, vctrl 0.55 V.
