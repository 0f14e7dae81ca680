.subckt selector_shift_clear d ck ckb rstb q q_b vdd vss
* MASTER
* The master is dynamic because it only holds while the shift clock is high.
XNTM master ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTM master ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XNIM master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave through a pass gate
XPIM master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave through a pass gate
* SLAVE
XNTS q_b ck master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTS q_b ckb master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XNIS q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two mux pass gates and an enable
XPIS q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two mux pass gates and an enable
XNFSA hold q hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state while the lane does not move
XNFSB hold_n rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state while the lane does not move
XPFSA hold q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state while the lane does not move
XPFSB hold rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state while the lane does not move
XNTF q_b ckb hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTF q_b ck hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
.ends selector_shift_clear

.subckt selector_shift_set d ck ckb rst q q_b vdd vss
* MASTER
* The master is dynamic because it only holds while the shift clock is high.
XNTM master ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTM master ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XNIM master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave through a pass gate
XPIM master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave through a pass gate
* SLAVE
XNTS q_b ck master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTS q_b ckb master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XNIS q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two mux pass gates and an enable
XPIS q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two mux pass gates and an enable
XNFSA hold q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state while the lane does not move
XNFSB hold rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state while the lane does not move
XPFSB hold_p rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the state while the lane does not move
XPFSA hold q hold_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the state while the lane does not move
XNTF q_b ckb hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTF q_b ck hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
.ends selector_shift_set

.subckt selector_sync d ck ckb rst q q_b vdd vss
* MASTER
* The master holds with clocked feedback because the lane clock stops high while the lane
* is parked. The slave only holds while the lane is high.
XNTM master ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTM master ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XNIM master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave through a pass gate
XPIM master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave through a pass gate
XNFMA hold master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state while the lane is parked
XNFMB hold rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state while the lane is parked
XPFMB hold_p rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the state while the lane is parked
XPFMA hold master_b hold_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the state while the lane is parked
XNTF master ck hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTF master ckb hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
* SLAVE
XNTS q_b ck master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTS q_b ckb master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XNIS q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light local fanout
XPIS q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light local fanout
.ends selector_sync

.subckt selector_hold_clear d ck ckb rst rstb q q_b vdd vss
* MASTER
XNTM master ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTM master ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XNIM master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave through a pass gate
XPIM master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave through a pass gate
XNFMA hold_m master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state
XNFMB hold_m rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state
XPFMB hold_m_p rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the state
XPFMA hold_m master_b hold_m_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the state
XNTFM master ck hold_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTFM master ckb hold_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
* SLAVE
XNTS q_b ck master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTS q_b ckb master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XNIS q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light local fanout
XPIS q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light local fanout
XNFSA hold_s q hold_s_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state
XNFSB hold_s_n rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state
XPFSA hold_s q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state
XPFSB hold_s rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the state
XNTFS q_b ckb hold_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTFS q_b ck hold_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
.ends selector_hold_clear

.subckt selector_enable next_b run_b tap rst rstb enable copy clock clock_b vdd vss
* LOAD
XNLDA load next_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XNLDB load run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XPLDB load_p run_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min
XPLDA load next_b load_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min
* PHASE COPY
* The and-or input takes its phase from this copy, not from the bus, because an and-or input on
* the bus draws more Miller charge when its lane picks that phase. The copy sits ahead of the
* local clock, since the clocks of phases 0 and 4 also carry the en synchroniser.
XNPB tap_b tap vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ the only bus load, sized to keep the lane duty over corners
XPPB tap_b tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ the only bus load, sized to keep the lane duty over corners
XNP copy tap_b vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ and-or input and local clock
XPP copy tap_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ and-or input and local clock
* LOCAL CLOCK
* Both latches are dynamic because the taps only stop in reset, and reset drives whichever
* latch floats.
XNCKB clock_b copy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the phase copy
XPCKB clock_b copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the phase copy
XNCK clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four pass gates
XPCK clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four pass gates
* MASTER
XNTM master clock load vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTM master clock_b load vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XNIM master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the slave through a pass gate
XPIM master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave through a pass gate
* SLAVE
XNTS enable_b clock_b master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPTS enable_b clock master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XNIS enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one and-or input
XPIS enable enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one and-or input
* RESET
XNR master rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master floats while the tap is low
XPR enable_b rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave floats while the tap is high
.ends selector_enable

.subckt selector p0 p1 p2 p3 p4 p5 p6 p7 p8 en step dir rst out vdd vss

* AND-OR
XNA0 pick0_b p0_copy pick0_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap next to the output
XNB0 pick0_n enable0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPA0 pick0_b p0_copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the phase copy
XPB0 pick0_b enable0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input
XNA1 pick1_b p1_copy pick1_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap next to the output
XNB1 pick1_n enable1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPA1 pick1_b p1_copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the phase copy
XPB1 pick1_b enable1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input
XNA2 pick2_b p2_copy pick2_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap next to the output
XNB2 pick2_n enable2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPA2 pick2_b p2_copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the phase copy
XPB2 pick2_b enable2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input
XNA3 pick3_b p3_copy pick3_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap next to the output
XNB3 pick3_n enable3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPA3 pick3_b p3_copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the phase copy
XPB3 pick3_b enable3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input
XNA4 pick4_b p4_copy pick4_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap next to the output
XNB4 pick4_n enable4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPA4 pick4_b p4_copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the phase copy
XPB4 pick4_b enable4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input
XNA5 pick5_b p5_copy pick5_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap next to the output
XNB5 pick5_n enable5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPA5 pick5_b p5_copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the phase copy
XPB5 pick5_b enable5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input
XNA6 pick6_b p6_copy pick6_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap next to the output
XNB6 pick6_n enable6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPA6 pick6_b p6_copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the phase copy
XPB6 pick6_b enable6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input
XNA7 pick7_b p7_copy pick7_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap next to the output
XNB7 pick7_n enable7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPA7 pick7_b p7_copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the phase copy
XPB7 pick7_b enable7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input
XNA8 pick8_b p8_copy pick8_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap next to the output
XNB8 pick8_n enable8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XPA8 pick8_b p8_copy vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the phase copy
XPB8 pick8_b enable8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input
XNG000 group0 pick0_b group0_n0a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG001 group0_n0a pick1_b group0_n0b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG002 group0_n0b pick2_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG010 group0 pick1_b group0_n1a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG011 group0_n1a pick2_b group0_n1b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG012 group0_n1b pick0_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG020 group0 pick2_b group0_n2a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG021 group0_n2a pick0_b group0_n2b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG022 group0_n2b pick1_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XPG00 group0 pick0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ one input moves at a time
XPG01 group0 pick1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ one input moves at a time
XPG02 group0 pick2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ one input moves at a time
XNG100 group1 pick3_b group1_n0a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG101 group1_n0a pick4_b group1_n0b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG102 group1_n0b pick5_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG110 group1 pick4_b group1_n1a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG111 group1_n1a pick5_b group1_n1b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG112 group1_n1b pick3_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG120 group1 pick5_b group1_n2a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG121 group1_n2a pick3_b group1_n2b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG122 group1_n2b pick4_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XPG10 group1 pick3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ one input moves at a time
XPG11 group1 pick4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ one input moves at a time
XPG12 group1 pick5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ one input moves at a time
XNG200 group2 pick6_b group2_n0a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG201 group2_n0a pick7_b group2_n0b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG202 group2_n0b pick8_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG210 group2 pick7_b group2_n1a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG211 group2_n1a pick8_b group2_n1b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG212 group2_n1b pick6_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG220 group2 pick8_b group2_n2a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG221 group2_n2a pick6_b group2_n2b vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XNG222 group2_n2b pick7_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ rotated stacks give every phase the same path
XPG20 group2 pick6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ one input moves at a time
XPG21 group2 pick7_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ one input moves at a time
XPG22 group2 pick8_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ one input moves at a time
XPL00 lane_p0a group0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ rotated stacks give every phase the same path
XPL01 lane_p0b group1 lane_p0a vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ rotated stacks give every phase the same path
XPL02 lane_b group2 lane_p0b vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ rotated stacks give every phase the same path
XPL10 lane_p1a group1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ rotated stacks give every phase the same path
XPL11 lane_p1b group2 lane_p1a vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ rotated stacks give every phase the same path
XPL12 lane_b group0 lane_p1b vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ rotated stacks give every phase the same path
XPL20 lane_p2a group2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ rotated stacks give every phase the same path
XPL21 lane_p2b group0 lane_p2a vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ rotated stacks give every phase the same path
XPL22 lane_b group1 lane_p2b vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ rotated stacks give every phase the same path
XNL0 lane_b group0 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ one input moves at a time
XNL1 lane_b group1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ one input moves at a time
XNL2 lane_b group2 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ one input moves at a time

* LANE DRIVER
XNOUT out lane_b vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ 50 fF lane load, rise and fall balanced
XPOUT out lane_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 50 fF lane load, rise and fall balanced

* ENABLES
* Each enable takes the en copy that changes at least 4T/9 before its own sampling edge:
* the copy clocked on phase 0 for enables 2 to 6, the one clocked on phase 4 for the rest.
XE0 next0_b run_late_b p2 rst rst_b enable0 p2_copy p2_clock p2_clock_b vdd vss selector_enable
XE1 next1_b run_late_b p3 rst rst_b enable1 p3_copy p3_clock p3_clock_b vdd vss selector_enable
XE2 next2_b run_early_b p4 rst rst_b enable2 p4_copy p4_clock p4_clock_b vdd vss selector_enable
XE3 next3_b run_early_b p5 rst rst_b enable3 p5_copy p5_clock p5_clock_b vdd vss selector_enable
XE4 next4_b run_early_b p6 rst rst_b enable4 p6_copy p6_clock p6_clock_b vdd vss selector_enable
XE5 next5_b run_early_b p7 rst rst_b enable5 p7_copy p7_clock p7_clock_b vdd vss selector_enable
XE6 next6_b run_early_b p8 rst rst_b enable6 p8_copy p8_clock p8_clock_b vdd vss selector_enable
XE7 next7_b run_late_b p0 rst rst_b enable7 p0_copy p0_clock p0_clock_b vdd vss selector_enable
XE8 next8_b run_late_b p1 rst rst_b enable8 p1_copy p1_clock p1_clock_b vdd vss selector_enable

* NEXT-PHASE REGISTER
XNDIR dir_b dir vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XPDIR dir_b dir vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
XNU0 shift0 dir next8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPU0 shift0 dir_b next8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XND0 shift0 dir_b next1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPD0 shift0 dir next1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XR0 shift0 shift_clk shift_clk_b rst next0 next0_b vdd vss selector_shift_set
XNU1 shift1 dir next0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPU1 shift1 dir_b next0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XND1 shift1 dir_b next2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPD1 shift1 dir next2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XR1 shift1 shift_clk shift_clk_b rst_b next1 next1_b vdd vss selector_shift_clear
XNU2 shift2 dir next1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPU2 shift2 dir_b next1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XND2 shift2 dir_b next3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPD2 shift2 dir next3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XR2 shift2 shift_clk shift_clk_b rst_b next2 next2_b vdd vss selector_shift_clear
XNU3 shift3 dir next2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPU3 shift3 dir_b next2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XND3 shift3 dir_b next4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPD3 shift3 dir next4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XR3 shift3 shift_clk shift_clk_b rst_b next3 next3_b vdd vss selector_shift_clear
XNU4 shift4 dir next3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPU4 shift4 dir_b next3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XND4 shift4 dir_b next5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPD4 shift4 dir next5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XR4 shift4 shift_clk shift_clk_b rst_b next4 next4_b vdd vss selector_shift_clear
XNU5 shift5 dir next4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPU5 shift5 dir_b next4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XND5 shift5 dir_b next6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPD5 shift5 dir next6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XR5 shift5 shift_clk shift_clk_b rst_b next5 next5_b vdd vss selector_shift_clear
XNU6 shift6 dir next5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPU6 shift6 dir_b next5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XND6 shift6 dir_b next7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPD6 shift6 dir next7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XR6 shift6 shift_clk shift_clk_b rst_b next6 next6_b vdd vss selector_shift_clear
XNU7 shift7 dir next6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPU7 shift7 dir_b next6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XND7 shift7 dir_b next8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPD7 shift7 dir next8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XR7 shift7 shift_clk shift_clk_b rst_b next7 next7_b vdd vss selector_shift_clear
XNU8 shift8 dir next7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPU8 shift8 dir_b next7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XND8 shift8 dir_b next0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XPD8 shift8 dir next0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
XR8 shift8 shift_clk shift_clk_b rst_b next8 next8_b vdd vss selector_shift_clear

* STEP REQUEST
XNLCK lane_clk lane_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local copy of out
XPLCK lane_clk lane_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ local copy of out
XS1 step lane_b lane_clk rst step_sync1 step_sync1_b vdd vss selector_sync
XS2 step_sync1 lane_b lane_clk rst step_sync2 step_sync2_b vdd vss selector_sync
XS3 step_sync2 lane_b lane_clk rst step_seen step_seen_b vdd vss selector_sync
XPXA request_p step_sync2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ xor
XPXB request_p step_seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ xor
XPXC request step_sync2_b request_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ xor
XPXD request step_seen_b request_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ xor
XNXA request step_sync2 request_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ xor
XNXB request_n1 step_seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ xor
XNXC request step_sync2_b request_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ xor
XNXD request_n2 step_seen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ xor
* The shift clock is taken from the group outputs, one stage ahead of the lane, so that the
* register settles before the enable of the phase below samples it at 11T/18.
XNSG0 shift_raw_b group0 shift_raw_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light group load
XNSG1 shift_raw_b group1 shift_raw_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light group load
XNSG2 shift_raw_b group2 shift_raw_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light group load
XNSR shift_raw_n request vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ carries any of the three groups
XPSR shift_raw_b request vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the clock off between moves
XPSA shift_raw_p1 group0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends the pulse while the lane is low
XPSB shift_raw_p2 group1 shift_raw_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends the pulse while the lane is low
XPSC shift_raw_b group2 shift_raw_p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends the pulse while the lane is low
XNSCK shift_clk shift_raw_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 27 pass gate inputs
XPSCK shift_clk shift_raw_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 27 pass gate inputs
XNSCB shift_clk_b shift_clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 27 pass gate inputs
XPSCB shift_clk_b shift_clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 27 pass gate inputs

* LANE ENABLE SYNCHRONISER
* Reset clears the first flop as well. The ring stops while rst is high, so this flop would
* otherwise keep the en it saw before reset (or its power-up state) and start the lane for one
* cycle after rst falls with en low.
XF1 en p0_clock_b p0_clock rst rst_b en_sync1 en_sync1_b vdd vss selector_hold_clear
XF2 en_sync1 p0_clock_b p0_clock rst rst_b en_early run_early_b vdd vss selector_hold_clear
XF3 en_early p4_clock_b p4_clock rst rst_b en_late run_late_b vdd vss selector_hold_clear
XNRST rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XPRST rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
.ends selector

.subckt selector_phase_load phase vdd vss
* What one phase line drives inside one selector, for benches that stand in for whole lanes
XNPB tap_b phase vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as in selector_enable
XPPB tap_b phase vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as in selector_enable
XNP copy tap_b vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ as in selector_enable
XPP copy tap_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as in selector_enable
.ends selector_phase_load
