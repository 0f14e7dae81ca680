stage delays Dff, Drr and the Charlie delay
.temp 27
.param supply=1.8

.param band=0 vctrl=0.85
.param sepr=0 sepf=0
.csparam supply={supply}

.include ../spice/stage.spice
.include ../spice/v2i.spice
.include ../spice/bias.spice
.include ../spice/wires.spice

* SUPPLIES AND BIAS
* The pump's bias outputs end in diodes as their receivers would.
Vdd vdd 0 {supply}
Xbias vdd ibias_cp ibias_amp ibias vmid vlo vhi vdd 0 bias
XMcp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMamp ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vctl vctl_s 0 {vctrl}
Rctl vctl_s vctrl 100
Xv2i vctrl ibias vbp vbn vdd 0 v2i

* CONTROLS
Vb0 b0_s 0 {supply*(band-2*floor(band/2))}
Vb1 b1_s 0 {supply*(floor(band/2)-2*floor(band/4))}
Vb2 b2_s 0 {supply*floor(band/4)}
Rb0 b0_s b0 100
Rb1 b1_s b1 100
Rb2 b2_s b2 100
Vrst rst_s 0 pulse({supply} 0 1n 100p 100p 1 2)
Rrst rst_s rst 100

* INPUTS
* f alone moves c at 4 and 12 ns, r alone at 28 and 36 ns, and both together at 44 and 56 ns,
* where r leads f by the measured Drr - Dff of that edge.
Vf f_s 0 pwl(0 0 4n 0 4.1n {supply} 12n {supply} 12.1n 0 24n 0 24.1n {supply} 32n {supply} 32.1n 0
+ 44n 0 44.1n {supply} 56n {supply} 56.1n 0)
Vr r_s 0 pwl(0 0 8n 0 8.1n {supply} 16n {supply} 16.1n 0 20n 0 20.1n {supply} 28n {supply} 28.1n 0
+ 36n 0 36.1n {supply} {44n-sepr} {supply} {44.1n-sepr} 0 {56n-sepf} 0 {56.1n-sepf} {supply})
Rf f_s f 100
Rr r_s r 100

* STAGE AND ITS RING LOAD
* c drives the next stage's f, the previous stage's r, its wire load and a phase buffer stand-in
* (an inverter with the buffer's 8 fF input driving 20 fF).
Xdut f r c vbp vbn b0 b1 b2 0 rst vdd 0 stage
Xnext c 0 cn vbp vbn b0 b1 b2 0 0 vdd 0 stage
Xprev 0 c cp vbp vbn b0 b1 b2 0 0 vdd 0 stage
Xw c 0 0 0 0 0 0 0 0 0 wires_ring
XMlp lo c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMln lo c 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cl lo 0 20f

.option method=trap
.control
let vh = supply/2

* DFF AND DRR
tran 2p 64n 0 2p
let tf1 = -1
let tc1 = -1
let tf2 = -1
let tc2 = -1
let tr3 = -1
let tc3 = -1
let tr4 = -1
let tc4 = -1
meas tran tf1 when v(f)=$&vh rise=1
meas tran tc1 when v(c)=$&vh rise=1
meas tran tf2 when v(f)=$&vh fall=1
meas tran tc2 when v(c)=$&vh fall=1
meas tran tr3 when v(r)=$&vh fall=2
meas tran tc3 when v(c)=$&vh rise=2
meas tran tr4 when v(r)=$&vh rise=3
meas tran tc4 when v(c)=$&vh fall=2
if (tc1 < 4n) | (tc1 > 8n) | (tc2 < 12n) | (tc2 > 16n) | (tc3 < 28n) | (tc3 > 32n) | (tc4 < 36n) | (tc4 > 40n)
  echo error: c did not follow the expected sequence
  quit 1
end
let dffr = tc1 - tf1
let dfff = tc2 - tf2
let drrr = tc3 - tr3
let drrf = tc4 - tr4
let sr = drrr - dffr
let sf = drrf - dfff
set dffr = $&dffr
set dfff = $&dfff
set drrr = $&drrr
set drrf = $&drrf
let srl = sr + 10e-12
let srm = sr - 10e-12
let sfl = sf + 10e-12
let sfm = sf - 10e-12
set srl = $&srl
set srm = $&srm
set sfl = $&sfl
set sfm = $&sfm
alterparam sepr = $&sr
alterparam sepf = $&sf
reset

* CHARLIE DELAY
tran 2p 64n 0 2p
let tf5 = -1
let tc5 = -1
let tf6 = -1
let tc6 = -1
meas tran tf5 when v(f)=$&vh rise=3
meas tran tc5 when v(c)=$&vh rise=3
meas tran tf6 when v(f)=$&vh fall=3
meas tran tc6 when v(c)=$&vh fall=3
if (tc5 < 44n) | (tc5 > 48n) | (tc6 < 56n) | (tc6 > 60n)
  echo error: c did not follow the joint edges
  quit 1
end
let dchr = tc5 - tf5 - $dffr
let dchf = tc6 - tf6 - $dfff
let dff_ps = 0.5*($dffr + $dfff)*1e12
let drr_ps = 0.5*($drrr + $drrf)*1e12
let dcharlie_ps = 0.5*(dchr + dchf)*1e12
let ratio = dff_ps/drr_ps
set dff_ps = $&dff_ps
set drr_ps = $&drr_ps
set dcharlie_ps = $&dcharlie_ps
set ratio = $&ratio

* FORWARD WEIGHT
* The joint edges of r move 10 ps earlier and then later about the joint point. The share of that
* move that reaches c is the reverse input's weight, and the rest is the forward weight.
alterparam sepr = $srl
alterparam sepf = $sfl
reset
tran 2p 64n 0 2p
let tc7 = -1
let tc8 = -1
meas tran tc7 when v(c)=$&vh rise=3
meas tran tc8 when v(c)=$&vh fall=3
set tc7 = $&tc7
set tc8 = $&tc8
alterparam sepr = $srm
alterparam sepf = $sfm
reset
tran 2p 64n 0 2p
let tc9 = -1
let tc10 = -1
meas tran tc9 when v(c)=$&vh rise=3
meas tran tc10 when v(c)=$&vh fall=3
if ($tc7 < 44n) | ($tc7 > 48n) | ($tc8 < 56n) | ($tc8 > 60n) | (tc9 < 44n) | (tc9 > 48n) | (tc10 < 56n) | (tc10 > 60n)
  echo error: c did not follow the moved joint edges
  quit 1
end
let forward_weight = 1 - 0.5*(($tc7 - tc9) + ($tc8 - tc10))/(-20e-12)
echo dff_ps = $dff_ps
echo drr_ps = $drr_ps
echo dcharlie_ps = $dcharlie_ps
echo dff_over_drr = $ratio
echo forward_weight = $&forward_weight
.endc
.end
