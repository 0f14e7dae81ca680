PFD reset pulse too wide on the first cut
=========================================

The first cut put three inverters of L = 0.3 um between the AND of the two
flip-flop outputs and the reset. Bench ``benches/pfd.sp`` at tt (schematic)
gave a 411 ps pulse at zero offset against the 250 ps we aim for, and the
reference-to-up delay was 264 ps.

The reset loop already holds four gate delays (the NOR that forms the AND,
the reset driver, the output NAND of each flip-flop and the output pair),
and the output NAND fell slowly (88 ps from 90% to 10%) because it drove both
output branches and the reset NOR through a stacked pull-down.

We dropped the long-channel stages, so the reset driver is a single inverter,
and widened the output NAND, the slave pull-up stack and the input buffers.
The same bench then gave 252 ps at tt, 333 ps at ss and 192 ps at ff, with a
reference-to-up delay of 215 ps at tt.
