* ring, extracted by Magic
.subckt ring vctrl b0 b1 b2 rst ibias p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd vss
X0 xs0_xp p7 xs0_u1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.93 pd=6.62 as=0.495 ps=3.33 w=3 l=0.15
X1 p2 xs1_sb0 sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
C0 p0 vss 4e-14
C1 P1 VDD 4.1e-14
C2 p2 vss 42f
C3 p3 vss 43fF
C4 p4 vss 0.044p
C5 p5 vss 4.5e-14
C6 p6 vss 4.6e-14
C7 p7
+ vss 4.7e-14
C8 p8 vss 50f
C9 p0 p1 2e-15
C10 p1 p2 1.5e-15
C11 p7 xs8_xp 5e-16
C12 xs8_xp vss 3e-15
.ends ring
