Stage: starving devices next to the output
==========================================

Placing the starving devices next to c (switches at the rails) was tried to stop the charge on
the node between switch and starving device from kicking c at turn-on. It made things worse. The
source of the idle starving device followed c, so its gate capacitance (about 26 fF for the NMOS,
44 fF for the PMOS) loaded c, and the same node swing moved vbp and vbn by 0.1 to 0.3 V in the
stage bench. Band 0 at tt fell to 365 MHz.

The starving devices went back to the rails, where their own gate capacitance to the rail holds
vbp and vbn. A 1 pF MIM on each line was tried there as well and removed, because it slowed the
bias settling after reset (band 7 at ff moved 3 percent between a 40 ns and an 80 ns run with it,
0.7 percent without it).

Run: stage bench and ring band deck, tt, band 0 and 7, vctrl 0.5 and 1.2 V (scratch netlist).
