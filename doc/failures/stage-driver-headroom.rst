Stage: output switch limiting the starved current
=================================================

With the set and reset breaks in series in the output path and a 4 um regular PMOS switch, the
switch source sat about one Vsg above x = 0, near 1.4 to 1.56 V. The starving PMOS was left with
0.24 to 0.38 V and went into triode, so the switches and not vbp set the output current. The
ring's frequency moved only 1.13:1 for 1.64:1 of V2I current in band 0 at tt.

The breaks were moved out of the output path into the enable gates, and the PMOS switch was widened
to 8 um so that the starving device stays saturated up to mid-swing at 1.71 V.

Run: stage bench and ring band deck, tt, bands 0 to 3, vctrl 0.5 and 1.2 V (scratch netlists).
