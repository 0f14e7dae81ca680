.subckt pll ref b0 b1 b2 n0 n1 rst_ring cp_hold cp_preset0 cp_preset1
+ lane_en0 lane_en1 lane_en2 lane_en3 lane_step0 lane_step1 lane_step2 lane_step3
+ lane_dir0 lane_dir1 lane_dir2 lane_dir3 fb lockwin lane0 lane1 lane2 lane3 vdd vss

* BIAS
Xbias vdd ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd vss bias

* OSCILLATOR AND PHASE BUS
* ring_wired adds the wire estimate to a schematic ring only (parts.ring_wired).
Xring vctrl b0 b1 b2 rst_ring ibias_v2i p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd vss ring_wired
Xbuffer0 p0 q0 vdd vss buffer
Xbuffer1 p1 q1 vdd vss buffer
Xbuffer2 p2 q2 vdd vss buffer
Xbuffer3 p3 q3 vdd vss buffer
Xbuffer4 p4 q4 vdd vss buffer
Xbuffer5 p5 q5 vdd vss buffer
Xbuffer6 p6 q6 vdd vss buffer
Xbuffer7 p7 q7 vdd vss buffer
Xbuffer8 p8 q8 vdd vss buffer
Xbus q0 q1 q2 q3 q4 q5 q6 q7 q8 vss wires_phase

* Phases 1 to 8 carry a copy of the divider's clock load, so every phase line sees the same load.
Xdummy1 q1 vdd vss pll_clock_dummy
Xdummy2 q2 vdd vss pll_clock_dummy
Xdummy3 q3 vdd vss pll_clock_dummy
Xdummy4 q4 vdd vss pll_clock_dummy
Xdummy5 q5 vdd vss pll_clock_dummy
Xdummy6 q6 vdd vss pll_clock_dummy
Xdummy7 q7 vdd vss pll_clock_dummy
Xdummy8 q8 vdd vss pll_clock_dummy

* LOOP
Xdivider q0 n0 n1 rst_ring up dn fb lockwin vdd vss divider
Xpfd ref fb up upb dn dnb vdd vss pfd
Xpump up upb dn dnb vctrl ibias_cp ibias_amp cp_hold cp_preset0 cp_preset1 vmid vlo vhi vdd vss chargepump
Xfilter vctrl vss loopfilter
Xloop_wires vctrl up upb dn dnb fb vss wires_loop

* LANES
Xselector0 q0 q1 q2 q3 q4 q5 q6 q7 q8 lane_en0 lane_step0 lane_dir0 rst_ring lane0 vdd vss selector
Xselector1 q0 q1 q2 q3 q4 q5 q6 q7 q8 lane_en1 lane_step1 lane_dir1 rst_ring lane1 vdd vss selector
Xselector2 q0 q1 q2 q3 q4 q5 q6 q7 q8 lane_en2 lane_step2 lane_dir2 rst_ring lane2 vdd vss selector
Xselector3 q0 q1 q2 q3 q4 q5 q6 q7 q8 lane_en3 lane_step3 lane_dir3 rst_ring lane3 vdd vss selector
.ends pll

.subckt pll_clock_dummy clk vdd vss

* A copy of the divider's clock input inverter.
XMP clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the divider's clock inverter
XMN clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the divider's clock inverter
.ends pll_clock_dummy
