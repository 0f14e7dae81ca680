.subckt ring vctrl b0 b1 b2 rst ibias p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd vss

* BIAS
Xv2i vctrl ibias vbp vbn vdd vss v2i

* STAGES
* Stage k drives phase 2k mod 9, so pK comes from stage 5K mod 9. Reset loads 1,0,0,1,1,0,0,1,1
* on stages 0 to 8, which leaves the four tokens spread round the ring. Stages 1, 2, 5 and 6 start
* at 0 and tie set to vss, the others start at 1 and tie rst to vss.
Xs0 p7 p2 p0 vbp vbn b0 b1 b2 rst vss vdd vss stage
Xs1 p0 p4 p2 vbp vbn b0 b1 b2 vss rst vdd vss stage
Xs2 p2 p6 p4 vbp vbn b0 b1 b2 vss rst vdd vss stage
Xs3 p4 p8 p6 vbp vbn b0 b1 b2 rst vss vdd vss stage
Xs4 p6 p1 p8 vbp vbn b0 b1 b2 rst vss vdd vss stage
Xs5 p8 p3 p1 vbp vbn b0 b1 b2 vss rst vdd vss stage
Xs6 p1 p5 p3 vbp vbn b0 b1 b2 vss rst vdd vss stage
Xs7 p3 p7 p5 vbp vbn b0 b1 b2 rst vss vdd vss stage
Xs8 p5 p0 p7 vbp vbn b0 b1 b2 rst vss vdd vss stage
.ends ring
