Divider missed the first clock edge after reset
===============================================

With minimum-size reset buffers, a clk rising edge that came less than about
250 ps after rst crossed mid-supply was not counted at tt, so the first fb
edge came one clock period late. The run was a transient (schematic, tt, ss
and ff) of eight dividers at N = 8 whose first clk edge followed the fall of
rst by 0 to 400 ps, with the clock parked low or high during reset.

The internal reset and its complement each load twelve flip-flops, and a
flip-flop only counts the edge once its input stage has discharged and its
precharge node has recovered.

We widened both reset buffers to 2.52/1.26 um. An edge is now counted when it
comes at least 200 ps (tt), 250 ps (ss) or 150 ps (ff) after rst crosses
mid-supply, whichever level the clock was parked at. ``benches/divider.sp``
starts its clock 500 ps after the reset release.
