Selector: register too late for the enables at ss
=================================================

Bench selector.sp at ss, 800 MHz (schematic) showed every move to the later phase merge two
taps for one cycle (a high time of T/2 + T/9) and one move to the earlier phase drop a whole
cycle. At tt and ff, and at ss at 500 MHz, the moves were clean. The first version of the
move check compared rising-edge intervals only and passed the merged cycles, because they
give the same intervals as a correct move. The check now also requires every high time to
stay as it was and the stretched or shortened time to be a low time.

The shift clock was the NOR of the lane node (three stages after the tap) and the request,
followed by an inverter, both driving the 27 pass-gate inputs of the register. At ss the
register settled about 940 ps after the tap edge, later than the sampling edge of the old
phase's enable (13T/18, 903 ps) and of the earlier phase's enable (11T/18, 764 ps), so the old
enable kept the old bit for one more cycle or the new one missed its edge.

The shift clock now comes from the three group outputs, one stage ahead of the lane, through
a small gate and two buffered clock phases with sharp edges. The register settles about
640 ps after the tap edge at ss, 800 MHz. With the clock skew tripled on purpose every
register bit still moved exactly once, so the pass-gate flops have ample hold margin.
