Preset step disturbed the levels and rang the reference loop
============================================================

With vlo, vmid and vhi taken from taps of the string inside the voltage-to-current loop, a
preset from 0.3 V to vmid pulled vmid 0.12 V low, and the level rang for about 100 ns before it
settled. The preset output followed the level, so the pump missed its settling time.

Two things added up. Closing the level switch shares the charge of the amplifier input and the
switch diffusions with the level node, and that charge went straight into the feedback string
of the reference loop. The loop, compensated with 0.8 pF, had about 40 deg of margin and rang.

The levels now come from a second 48-segment string fed by a copy of the reference current, so
a step on a level no longer reaches the loop, and each level carries 0.5 pF. The loop is
compensated with 1.9 pF and has at least 52 deg of margin at all five corners (loop broken at
the tap, schematic).

Run: benches/chargepump.sp, preset settling part, tt, vctrl starting at 0.3 V (schematic).
