.subckt wires_ring c0 c1 c2 c3 c4 c5 c6 c7 c8 vss

* Ports are the stage outputs in stage order (c0 is stage 0, phase 0).
* The tiles are folded in the order 0 8 1 7 2 6 3 5 4 at a 20 um pitch, which follows from a stage
* of about 210 um of total gate width in four rows with its seven MIM units stacked above.
* Each output net has a trunk across the tiles of its two neighbours, a 6 um drop into each of the
* three tiles and a 10 um stub to its phase buffer. Shorter nets get a dummy stub in layout so that
* every phase node carries the load of the longest one, 4 pitches or 108 um.

* ROUTING
Cw0 c0 vss 11f $ stage 0: trunk 2 pitches, 68 um, 40 um pad
Cw1 c1 vss 11f $ stage 1: trunk 4 pitches, 108 um
Cw2 c2 vss 11f $ stage 2: trunk 4 pitches, 108 um
Cw3 c3 vss 11f $ stage 3: trunk 4 pitches, 108 um
Cw4 c4 vss 11f $ stage 4: trunk 2 pitches, 68 um, 40 um pad
Cw5 c5 vss 11f $ stage 5: trunk 3 pitches, 88 um, 20 um pad
Cw6 c6 vss 11f $ stage 6: trunk 4 pitches, 108 um
Cw7 c7 vss 11f $ stage 7: trunk 4 pitches, 108 um
Cw8 c8 vss 11f $ stage 8: trunk 3 pitches, 88 um, 20 um pad

* MIM BOTTOM PLATE
* The bottom plates sit on the switch side, so none is on these nets. An open switch still shows
* its bottom plate to c through the MIM, about 1.1 fF a unit (met3 plate of 10.7 um2 and 13 um of
* edge to substrate), so 7.7 fF for seven units. This is exact in band 0 and slightly high above.
Cb0 c0 vss 7.7f
Cb1 c1 vss 7.7f
Cb2 c2 vss 7.7f
Cb3 c3 vss 7.7f
Cb4 c4 vss 7.7f
Cb5 c5 vss 7.7f
Cb6 c6 vss 7.7f
Cb7 c7 vss 7.7f
Cb8 c8 vss 7.7f
.ends wires_ring

.subckt wires_phase q0 q1 q2 q3 q4 q5 q6 q7 q8 vss

* Each buffered phase runs about 300 um along the four lane selectors and the divider.
Cq0 q0 vss 30f $ phase 0, 300 um
Cq1 q1 vss 30f $ phase 1, 300 um
Cq2 q2 vss 30f $ phase 2, 300 um
Cq3 q3 vss 30f $ phase 3, 300 um
Cq4 q4 vss 30f $ phase 4, 300 um
Cq5 q5 vss 30f $ phase 5, 300 um
Cq6 q6 vss 30f $ phase 6, 300 um
Cq7 q7 vss 30f $ phase 7, 300 um
Cq8 q8 vss 30f $ phase 8, 300 um
.ends wires_phase

.subckt wires_loop vctrl up upb dn dnb fb vss

* The filter's 60 pF sits beside the pump, and vctrl crosses to the V2I.
Cvctrl vctrl vss 25f $ 250 um, pump to filter and V2I
Cup up vss 5f $ 50 um, detector to pump
Cupb upb vss 5f $ 50 um
Cdn dn vss 5f $ 50 um
Cdnb dnb vss 5f $ 50 um
Cfb fb vss 15f $ 150 um, divider to detector
.ends wires_loop
