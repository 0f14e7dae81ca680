.subckt buffer in out vdd vss

* INPUT STAGE
* The phase row reads rising edges, which N1 makes on the slow ring edge, so N1's threshold
* mismatch becomes phase error. A standard nfet at 0.3 um has 0.6x the threshold spread per area
* of one at 0.15 um. P1 only shapes the falling edge and is kept small for the ring load.
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.3 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4x the first cut's area, 3.7 mV
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ trip point high enough to balance the slow ring edges

* BUS DRIVER
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 $ 2.5x the first cut, P2 threshold sets the rising edge
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5.75 l=0.15 ad=1.6675 as=1.6675 pd=12.08 ps=12.08 $ 2.5x the first cut, for its mismatch share
.ends buffer
