.subckt buffer in out vdd vss

* INPUT STAGE
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.3 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2x Lmin for threshold matching, sets the 8 fF ring load
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.3 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ trip point high enough to balance the slow ring edges

* BUS DRIVER
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ ratio offsets the input stage skew from ss to ff
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ ratio offsets the input stage skew from ss to ff
.ends buffer
