Lock window closed early on the lagging side
============================================

The first lock-window circuit sampled up and dn on the first rising clock
edge after fb. ``benches/lockwin.sp`` at ss (schematic, 800 MHz, N = 8) gave
lockwin = 0 for a reference lagging fb by 0.3 ns, which must read as aligned.

That edge comes only about 1.1 ns after fb at ss. Within it the detector
must see the late reference (0.29 ns), hold both outputs for its reset pulse
(0.33 ns) and release them, and the flag path needs its setup time, which
leaves a lagging window of about 0.2 ns. On the leading side nothing
subtracts the reset pulse, so the window was lopsided.

We moved the second sample to the falling clock edge half a period later and
kept the first sample on the rising edge one period before the fb launch.
fb now comes from the retiming flip-flop through a single NAND gate, and up
and dn enter through inverters, so the flag's critical input is a rising
edge. The same bench and a finer offset sweep then give lockwin = 1 from
about 1.6 ns leading to 0.7 ns lagging at every corner (1.7 ns and 1.1 ns
at tt).
