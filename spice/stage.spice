.subckt stage f r c vbp vbn b0 b1 b2 set rst vdd vss

* REVERSE INPUT
XMrp rb r vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ sets Drr - Dff for Dff/Drr near 0.8
XMrn rb r vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ half of Mrp

* SET AND RESET INVERTERS
XMsp setb set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMsn setb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMip rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMin rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* PULL-UP ENABLE
* xp = not((f and rb) or set), forced high by rst. The C-element is split into this gate and the
* one below, so each driver switch is on only while both inputs ask for its level, and c holds on
* the keeper in between. Logically the two switches are never on together.
XMun1 xp f u1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, so xp falls early on the f ramp
XMun2 u1 rb u2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as Mun1
XMun3 xp set u2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMun4 u2 rstb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ opens the xp pull-down in rst, 1.5x the stack
XMup1 u3 set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the xp pull-up in set, 2x the pair
XMup2 xp f u3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pull-up off before the pull-down starts
XMup3 xp rb u3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Mup2
XMup4 xp rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* PULL-DOWN ENABLE
* xn = not(f or rb) or rst, forced low by set
* xn still falls a few ps after xp, so the threshold of Mdn1 and Mdn2 sets part of the rising
* delay. Wider devices would fall earlier but fight Mdp2 and Mdp3 on the falling f ramp and
* slow the ring.
XMdp1 d1 set vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ opens the xn pull-up in set, 1.5x the stack
XMdp2 d2 rb d1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Lmin, a 0.3 um PMOS is too slow at 1.71 V
XMdp3 xn f d2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as Mdp2
XMdp4 xn rstb d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMdn1 xn f d3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt, a standard nfet this small has 2x the mismatch
XMdn2 xn rb d3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as Mdn1
XMdn3 d3 rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the xn pull-down in rst, 2x the pair
XMdn4 xn set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* OUTPUT DRIVER
XMpst pm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 17x the V2I diode, strong inversion, long for flicker
XMpsw c xp pm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so pm stays low enough for Mpst to saturate
XMnsw c xn nm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of Mpsw
XMnst nm vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 17x the V2I diode, strong inversion, long for flicker

* KEEPER
XMkp0 kp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar from the slow c ramp
XMkp1 cb c kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on c
XMkn1 cb c kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on c
XMkn0 kn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar from the slow c ramp
XMkp2 c cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few uA against the driver
XMkn2 c cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few uA against the driver

* BAND LOAD
* Top plates on c, bottom plates on the switches. The bottom plate carries the larger substrate
* capacitance, which then sits behind the MIM while the switch is open and on vss while it is
* closed, and is never on c directly.
* An open switch would leave its bottom plate floating, and the plate would keep the level that
* the reset state of c gave it for microseconds, so stages started at 1 and at 0 would run at
* different delays. A pfet on the band bit ties each open plate to c, so it follows c from the
* start and the MIM carries no DC.
XCb0_0 c sb0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit, 9.2 fF
XMsb0 sb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Ron C about 25 ps, small junction when open
XMtb0 sb0 b0 c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the DC level
XCb1_0 c sb1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
XCb1_1 c sb1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
XMsb1 sb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x Msb0
XMtb1 sb1 b1 c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Mtb0
XCb2_0 c sb2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
XCb2_1 c sb2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
XCb2_2 c sb2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
XCb2_3 c sb2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit
XMsb2 sb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x Msb0
XMtb2 sb2 b2 c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Mtb0
.ends stage
