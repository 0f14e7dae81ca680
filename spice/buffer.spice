.subckt buffer in out vdd vss

* INPUT STAGE
* The pair senses the slow ring edge, so its threshold mismatch becomes phase error. At the
* shortest length it follows that edge closer, with the same gate area on the ring.
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ gate area sets matching and the ring load, Lmin for drive
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ trip point high enough to balance the slow ring edges

* BUS DRIVER
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ ratio offsets the input stage skew from ss to ff
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ ratio offsets the input stage skew from ss to ff
.ends buffer
