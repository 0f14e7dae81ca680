Selector: lane duty error across corners
========================================

The first sizing of the AND-OR and lane driver left the lane high for T/2 + 41 ps at tt,
+50 ps at ss and +27 ps at ff (800 MHz, ring-like 150 ps edges into the buffers, schematic),
against 25 ps for the whole ring, buffer and selector path.

The falling path went through the stacks (NAND3 nfets, NOR3 pfets), which made it slow. The
spread over corners had a second cause: nfet delay changes about twice as much as pfet delay
between ss at 125 C and ff at -40 C, so balancing the sum of the rising and falling delays at
tt is not enough. The sizes were set so that the nfet-driven and the pfet-driven stage delays
of the rising path each match those of the falling path. The lane high time through buffer and
selector is now T/2 + 1.3 ps at tt, + 4.8 ps at ss and - 8.2 ps at ff, in the same deck.
