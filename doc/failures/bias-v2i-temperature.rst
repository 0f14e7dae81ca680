Bias: V2I current rose with temperature
=======================================

A band picked for 500 MHz at -40 C and 1.71 V no longer reached 500 MHz at 125 C and 1.89 V: the
bottom of that band rose to 546 MHz at tt, 563 MHz at ss and 525 MHz at ff (drift check,
schematic, phasering.benches.drift before the fix). The V2I's fixed share came from the beta
multiplier, whose current rises by about half from -40 C to 125 C, and it adds to the supply's own
10% and to the input device's falling threshold.

The V2I now takes a copy of the pump's reference string current, which is set by a voltage of
nearly zero temperature coefficient across res_high_po. The same check then gave margins of
+12.0% at tt, +12.3% at ss and +7.3% at ff for the picks made cold. The fixed share now follows the
resistor corner, which moves each band by a few percent across process; the ring rows were run
again afterwards.
