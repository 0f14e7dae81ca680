Preset settling at ss
=====================

This target is not met. With vctrl and the filter's C1 starting at 0.3 V, preset to vhi takes
76 ns at ss to stay within 10 mV of the level, against 50 ns. Every other start and level at
ss settles within 50 ns, and tt (44 ns) and ff (35 ns) meet the target.

The preset path is the pump's own follower. On preset it takes the level on its positive input,
senses out on its negative input and drives out through a switch inside its loop, so no second
amplifier burns power in lock. Moving out by 0.9 V while C1 still pulls 100 uA or more through
the 7.3 kOhm resistor takes three things at once: slew, bandwidth and enough loop gain at high
output current. At ss the follower reaches the level at about 40 ns, overshoots by about 30 mV
and then recovers slowly, and with 100 uA still flowing into C1 its static error alone is 5 to
8 mV.

We tried four rounds on this target:

- Degenerating both input pairs with 40 kOhm and cutting the Miller capacitors to 76 fF tripled
  the slew rate at the same unity-gain frequency. Before this step the follower took 100 to
  165 ns.
- Moving the levels to their own string (see bias-level-kick) removed the 0.12 V dip in the level
  and the ringing that followed it.
- Smaller level switches and input devices cut the charge kicked into vhi from 29 mV to 12 mV,
  but the overshoot stayed and tt got worse (58 ns), so they were not kept.
- Doubling the first-stage currents, doubling the output devices, and raising or lowering the
  Miller capacitors moved the overshoot and the static error against each other. None settled
  at ss within 80 ns.

A follower with enough gain at 100 uA and enough bandwidth to settle in 50 ns at ss would need
cascoded folding, which the low-threshold output leaves no headroom for at ff and 125 C, or
about twice the first-stage current, which the pump's power budget does not cover. A separate
preset buffer would have to stay biased to wake in time, which the budget does not cover either.

Run: benches/chargepump.sp, preset settling part, ss, vctrl and C1 starting at 0.3 V, level vhi
(schematic).
