Inlock bench lock point and whole-deck memory
=============================================

Lock point from another deck
----------------------------

The inlock bench took its vctrl and first fb edge from timing runs of ring, buffers and divider
alone. The whole deck starts its ring later and runs it at a slightly different frequency, since
the selectors load rst_ring and the phase lines and the loop wires load fb. In the CI run of
ac2859d the offset runs therefore began 67 to 116 ps from the applied 300 ps at ss, and the drift
the two runs shared grew to 215 ps over ten cycles.

Fix: the timing runs are now the offset runs' own deck with hold kept on, so vctrl stays at its
.ic value. The first errors in the CI run of 5a24710 lie within 3 ps of the offsets, and the
shared drift stays within 25 ps (schematic).

Whole deck out of memory
------------------------

ngspice held every node of the whole deck for every time point. A convergence run at 10 ps steps
reached 7.5 GB at cycle 18 and was killed by the machine's memory limit, and another at the
same size was stopped before it would have been.

Fix: the whole deck saves only the vectors that it writes (.save), which changes no result.
