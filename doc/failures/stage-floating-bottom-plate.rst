Stage: floating bottom plates of the open band capacitors
=========================================================

With a band bit low, the bottom plates of its MIM units sat on the open nfet switch and nothing
else, so their level was set by the reset state of c. In band 1 at tt the open plates of stages
that started at 1 swung from -0.53 to +1.21 V, with the switch junction clamping each low swing,
and those of stages that started at 0 swung from -0.02 to +1.73 V. The two groups ran at
different stage delays (282.3 to 286.0 ps for the rising token), and the leakage that brings the
plates to one level takes microseconds. The phase spacing therefore settled very slowly: 2.6 ps
of error at 35 ns and 2.3 ps at 137 ns, with no mismatch. This is the slow settling that had
been put down to the token-offset mode. A charge kick into one token shows that mode decays
within about a cycle (see the ring token notes).

A minimum pfet gated by the band bit now ties each bottom plate to c while its switch is open,
so the plate follows c from the first cycle and the MIM carries no DC. The plates then swing
from +0.06 to +1.78 V in every stage. The spacing error falls to 0.14 ps by 17 ns and 0.01 ps by
36 ns. The three pfets add their junctions to c, which slowed band 1 at 0.87 V from 782 to
766 MHz at tt.

Runs: ring, buffers and loads at tt, band 1, vctrl 0.87 V, no mismatch, from rst with the
spread start pattern; 140 ns before the fix and 70 ns after it (scratch decks in the token
bench's style, maximum step 5 ps).
