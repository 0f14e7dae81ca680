* Phase-domain stand-ins for the ring and the divider, used by the settling run only. Their
* parameters are fitted by the loop bench from the transistor ring of the same run and corner.

* RING
* theta integrates the ring frequency less ndiv x fref, in ring cycles, so the node stays small
* in lock and keeps its precision over thousands of cycles. run=0 freezes the phase (ring in reset).
.subckt ring_standin vctrl run theta vss c0=0 c1=0 c2=0 c3=0 ndiv=8 fref=100e6
Bcycles vss theta i = {1e-9} * (v(run) > 0.5 ? 1 : 0) * ({c0} + {c1}*v(vctrl) + {c2}*v(vctrl)^2 + {c3}*v(vctrl)^3 - {ndiv*fref})
Ctheta theta vss 1n
Rleak theta vss 1e12
.ends ring_standin

* DIVIDER
* fb rises each time the ring has run ndiv cycles. The sine argument counts reference periods, and the
* tanh gives edges of about 100 ps, as the retimed divider output has.
.subckt divider_standin theta fb vdd vss ndiv=8 fref=100e6 offset=0
Bfb drive vss v = v(vdd, vss) / 2 * (1 + tanh(35 * sin(2 * pi * ({fref} * time + v(theta) / {ndiv} - {offset}))))
Rout drive fb 100
.ends divider_standin
