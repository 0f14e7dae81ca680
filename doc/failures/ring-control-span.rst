Ring: frequency span across the control range
=============================================

Every band must span at least 1.5:1 between vctrl 0.5 and 1.2 V with Kvco/f within 1.5:1. The
early netlists reached only 1.13 to 1.46:1, although the V2I current moved 1.6:1 with a nearly
flat relative gain.

The ring's frequency grew much more slowly than its starving current, as about the 0.3 to 0.6
power. Two parts of each stage delay do not scale with current: the switching of the internal
gate that drives the output switches, and the charge that the node between starving device and
switch dumps into c when the switch closes. Both matter most in band 0 and at ss, where the
supply is 1.71 V.

We split the C-element into two enable gates (a NAND-like gate for the pull-up switch and a
NOR-like gate for the pull-down switch) with a keeper on c, which takes the large internal node
out of the path and gives lvt thresholds early on the input ramp. The V2I was then set for a
current span of 2.6:1 at ss and 3.5:1 at ff, rising faster than linearly so that it offsets the
ring's compression at high current.

With these changes every band spans 1.61:1 (band 0 at ss) to 2.44:1 (band 7 at ff).

Runs: ring band deck at tt, ss and ff, bands 0 and 7, vctrl 0.5, 0.55, 1.15 and 1.2 V, on each
netlist; V2I DC sweeps at the same corners.
