.subckt loopfilter vctrl vss

* RESISTOR
* Segment matches the pump reference string in the bias block, so Icp R tracks.
XR1 vctrl series_1 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ one of three 2.43 kOhm segments, 7.3 kOhm
XR2 series_1 series_2 vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ one of three 2.43 kOhm segments, 7.3 kOhm
XR3 series_2 zero vss sky130_fd_pr__res_high_po w=1.41 l=9.355 $ one of three 2.43 kOhm segments, 7.3 kOhm

* CAPACITORS
* Top plates (c0) face vctrl and the zero node, bottom plates (c1) sit on vss.
XC1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_16 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_17 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_18 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_19 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_20 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_21 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_22 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_23 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_24 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_25 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_26 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_27 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_28 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_29 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_30 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_31 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_32 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC1_33 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one of 33 units of 1.82 pF, 60 pF
XC2_1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ one of two units of 1.0 pF, 2.0 pF
XC2_2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ one of two units of 1.0 pF, 2.0 pF
.ends
