.subckt stage f r c vbp vbn b0 b1 b2 set rst vdd vss

* REVERSE INPUT
* The inverter's threshold on the slow r ramp sets part of every stage delay, so its area sets the
* largest mismatch share of the ring. The 0.2 um length buys area at the same drive ratio.
XMrp rb r vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.2 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ Drr - Dff for Dff/Drr near 0.8, area for matching
XMrn rb r vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.2 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ half of Mrp

* SET AND RESET INVERTERS
XMsp setb set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMsn setb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMip rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMin rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* PULL-UP ENABLE
* xp = not((f and rb) or set), forced high by rst. The C-element is split into this gate and the
* one below, so each driver switch is on only while both inputs ask for its level, and c holds on
* the keeper in between. Logically the two switches are never on together.
XMun1 xp f u1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, so xp falls early on the f ramp
XMun2 u1 rb u2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as Mun1
XMun3 xp set u2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMun4 u2 rstb vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ rst break, 3x the pair so the stack is set by Mun1 and Mun2
XMup1 u3 set vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ set break, 4x the pair
XMup2 xp f u3 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ turns the pull-up off before the pull-down starts
XMup3 xp rb u3 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same as Mup2
XMup4 xp rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* PULL-DOWN ENABLE
* xn = not(f or rb) or rst, forced low by set
* Mdp2 and Mdp3 raise xn on the falling f ramp, so their threshold sets part of the falling delay
* as Mrp does on the reverse side, and they carry the same 0.2 um length for area.
XMdp1 d1 set vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.15 ad=8.352 as=8.352 pd=58.18 ps=58.18 $ set break, 3x the stack
XMdp2 d2 rb d1 vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ area for matching, drive as 7 um at 0.15
XMdp3 xn f d2 vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ same as Mdp2
XMdp4 xn rstb d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMdn1 xn f d3 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt, a standard nfet this small has 2x the mismatch
XMdn2 xn rb d3 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same as Mdn1
XMdn3 d3 rstb vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ opens the xn pull-down in rst, 2x the pair
XMdn4 xn set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* OUTPUT DRIVER
* Every size of the driver and the band load is 2.4 times the first cut, which divides each
* threshold's share of the spacing error by 2.4 at the same speed and costs ring current.
* A wider starving pfet (W/L above about 70) lets the two rising tokens of a phase settle unevenly
* at ff below about 500 MHz, so Mpst stays at W/L 67 and vbp runs low at the top of band 0.
XMpst pm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=33.6 l=0.5 ad=9.744 as=9.744 pd=67.78 ps=67.78 $ standard threshold, half the lvt mismatch, 2x the V2I diode
XMpsw c xp pm vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 $ two fingers share the drain on c
XMnsw c xn nm vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=0.58 ps=8.36 $ two fingers share the drain on c
XMnst nm vbn vss vss sky130_fd_pr__nfet_01v8 w=43.2 l=1 ad=12.53 as=12.53 pd=86.98 ps=86.98 $ long for overdrive, so the current matches to 0.3%, 2x the V2I diode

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
XCb0_0 c sb0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ unit, 2.4x the first cut with the driver
XMsb0 sb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Ron C about 25 ps, small junction when open
XMtb0 sb0 b0 c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the DC level
XCb1_0 c sb1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ unit
XCb1_1 c sb1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ unit
XMsb1 sb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 2x Msb0
XMtb1 sb1 b1 c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Mtb0
XCb2_0 c sb2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ unit
XCb2_1 c sb2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ unit
XCb2_2 c sb2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ unit
XCb2_3 c sb2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ unit
XMsb2 sb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 4x Msb0
XMtb2 sb2 b2 c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Mtb0
.ends stage
