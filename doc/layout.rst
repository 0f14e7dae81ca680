Drawn ring
==========

The ring is drawn by one script, ``layout/ring.py``, which ``make draw`` runs into ``build/layout``
(``stage.gds``, ``ring.gds`` and the generated devices). GDS is never committed, so every sign-off
run draws it afresh. ``make layout`` draws it and runs DRC and LVS of the ring configuration
(``signoff run signoff/ring.toml --only drc,lvs``), and ``make layout-plot`` draws it and renders
the figure below with ``layout/plot.py``.

.. figure:: plots/ring_layout.png
   :width: 100%

   The ring of commit eb823a9, drawn by ``make draw`` and rendered by ``make layout-plot``. Stages
   0 to 4 run left to right in the upper row, stages 8 to 5 right to left in the lower row, turned
   half round, with the V2I below stage 4 and the phase channel between the rows. Stage tile
   37.76 x 74.75 um, ring 220.94 x 170.30 um.

Floorplan
---------

A phase node is a three-ended net: stage k drives the forward input of stage k+1 and the reverse
inverter of stage k-1. With stages 0 to 4 in the upper row and stages 8 to 5 below stages 0 to 3,
every phase net spans at most two pitches. The nets of stages 8, 0, 4 and 5 cross the channel and
the others stay on one side of it. The lower row is turned half round, so its tiles also present
their ports to the channel and each stage keeps its f port on the side of the stage before it.

Each tile's f port sits at its left edge and its r port 15.5 um in. An inner net then spans 60.4
um (1.6 pitches), the longest, and the net of stage 5 spans 53.7 um. The c port is free and sits
beside the f port.

Stage tile
----------

Every transistor and MIM array comes from the kit's Magic device generators
(``magic::gencell sky130::...``), which Magic writes to ``devices.gds``. The script reads them with
``klayout.db``, places them and draws the wiring by hand. The tile is built from two halves, each
an n row, a channel of met2 tracks and a mirrored p row, as in the first drawn ring:

- The output half faces the phase channel. It holds both enable gates, the switch pair, the reverse
  inverter, the keeper and the band switches, so c, xp and xn never leave it. The f gates come
  first, so f reaches its port at the tile's left edge.
- The MIM units lie along the tile's edge below the output half, in three arrays (4, 2 and 1
  units) whose bottom plates are reached by columns reserved before the rows are placed. Their top
  plates join on a met4 bar to the c port column. The r port passes in a 3.2 um gap between the
  first two arrays, which keeps it 1.34 um clear of the plates (capm.11).
- The drive half is mirrored above, so the two p rows face each other. It holds the starving pair,
  the set and reset inverters, the stack breaks (Mun4, Mup1, Mdp1, Mdn3) and the long keeper
  devices.
- pm, nm, u2, u3, d1, d3, kp, kn, set, rstb, vdd and vss cross between the halves on met4 columns,
  each from a via stack on its track in one half to one in the other.
- The drive half's channel holds vbn, vss, vdd and vbp as its lowest tracks, and the output half's
  holds vss, b0, b1 and b2, so they run straight through abutted tiles. The V2I is drawn as a
  half of its own with the drive half's lowest tracks.

Devices are folded only where they are taller than their row:

.. list-table:: Row heights and fingers
   :header-rows: 1

   * - Half
     - Finger height (um)
     - Folded devices
   * - output
     - 6.0
     - Mrp, Mdp2 and Mdp3 in two fingers, and Mpsw and Mnsw in the schematic's two
   * - drive
     - 10.8
     - Mnst and Mpst in four, Mdp1 in three, Mun4 in two
   * - V2I
     - 10.8
     - Mma in 16, Mda in 4, Mdn, Mcn and Mdp in 2

The extracted ring holds 498 devices besides its MIM units (52 transistors a stage, and the V2I's
29 transistors and resistor) against the schematic's 350, down from 672 in the first drawn ring.

Phase channel
-------------

The channel holds four phase tracks, each between two grounded lines 1.8 um away (three met4
pitches), so every phase line has the same neighbours at the same spacing. Port columns drop on
met3 from both rows to their net's line. The script chooses the track of each net so that no drop
from one row meets a drop from the other, and so that drops cross as few other phase lines as they
can: p2 and p6 take the top track, p0, p4 and p8 the second, p5 and p1 the third and p7 and p3 the
bottom one.

Every line has the common length of 61.2 um, the span of the longest net with its end pads, and
runs on past its outermost drops where it is shorter. The lines then differ only by their drops,
so each phase is trimmed by a further length of line (``TRIM_NM``, up to 17.05 um) computed from
the extraction's figures at about 0.105 fF per um, in two passes.

A vss and a rst line run along the outer edge of each row, and each stage ties its set and rst to
them as its reset state asks. b0, b1, b2, vdd, vss and rst join the two rows in columns left of the
channel, and vbp and vbn in columns right of stage 4 and the V2I. The ring's ports are labelled on
met2 and met3 (V2I tracks and edge columns) and met4 (rst and the phases) in the top cell.

Sizes, DRC and LVS
------------------

The figures below come from commit eb823a9: ``signoff run signoff/ring.toml -j 2`` for the ring,
and for the stage ``signoff extract`` and ``signoff run CONFIG --only drc,lvs`` with a scratch
configuration of kind analog that holds the stage alone (``build/layout/stage.gds`` against
``spice/stage.spice``, with the ring configuration's corners).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - DRC (Magic full, KLayout)
     - LVS
   * - stage
     - 37.76 x 74.75
     - 2823
     - 0 and 0
     - match
   * - ring (nine stages and the V2I)
     - 220.94 x 170.30
     - 37583
     - 0 and 0
     - match

The ring's area is signoff's ``ring.area_um2`` figure. The tile is 8.6 um wider than the first
drawn tile, because its output half holds 26 devices. The phase channel, the V2I's place in the
lower row and the columns at both ends make the ring 13.3 times the tile's area, against 10.5 in
the first drawn ring.

Extracted wiring
----------------

The extraction is of capacitance only and is the same netlist at every corner. Each figure is the
sum of every capacitor that touches the node, to ground or to another net.

.. list-table:: Wiring of the stage tile extracted alone (fF)
   :header-rows: 1

   * - Node
     - This tile (eb823a9)
     - First drawn tile (c2841d0)
   * - c, f, r
     - 48.3, 15.0, 9.6
     - 42.3, 10.4, 5.2
   * - xp, xn
     - 15.6, 17.1
     - 13.9, 14.0
   * - rb
     - 21.3
     - 16.6
   * - pm, nm
     - 16.7, 17.7
     - 14.3, 19.1
   * - sb0, sb1, sb2 (MIM bottom plates)
     - 12.7, 18.1, 25.3
     - 11.5, 14.3, 19.5
   * - u1, u2, u3, d1, d2, d3
     - 5.6, 18.9, 12.3, 20.7, 7.8, 13.2
     - 4.8, 7.9, 7.0, 11.5, 7.0, 5.9
   * - cb, kp, kn
     - 16.6, 10.6, 14.0
     - 16.0, 2.2, 3.6

In the ring every phase node carries 82.85 to 82.86 fF (``ring_alone.phase_wiring_spread_ff`` =
0.009 fF), of which 26.4 to 26.8 fF goes to the supplies and static nets, 17.2 fF to the MIM
bottom plates, 29.5 fF to the stages' inner nodes and 9.3 to 9.7 fF to other phases. The coupling
between phases is that of c to f and r inside a tile (4.6 to 4.7 fF for each pair), plus 0.4 fF
more between p0 and p7 and between p1 and p8, whose nets cross the channel side by side. The first
drawn ring carried 79.8 to 83.7 fF on its phase nodes, of which 5.0 to 6.2 fF went to other phases.

The new tile carries more wiring than the first. All of c's devices in one half make that half
26 devices wide, so its tracks are longer, and the stack breaks and long keeper devices in the
drive half add crossing columns to u2, u3, d1, d3, kp and kn.

Wiring budget
-------------

The budget is one of added period at ss, band 0, vctrl 1.2 V. The schematic with the wire estimate
runs at 1008 MHz there (991.7 ps) and the extracted ring must reach 880 MHz (1136.4 ps), so all
extracted wiring together may add 145 ps, or 273 ps over the bare schematic (1158 MHz, 863.6 ps).
Each node's cost was measured on nine copies of the extracted tile with 5 fF of channel on each
phase node (``.venv/bin/python layout/tile_probe.py STAGE --without GROUP ...`` at commit 0914f4f). The
copies run at 565.9 MHz (1767.0 ps), and the table gives the period each group's wiring adds,
read as the period saved by taking it out alone.

.. list-table:: Wiring budget at ss, band 0, 1.2 V
   :header-rows: 1

   * - Node
     - Share of the budget (ps)
     - Allowed (fF)
     - Extracted (fF)
     - Cost (ps per fF)
     - Added (ps)
   * - phase nodes, wiring in the tile
     - 55 for both
     - 8 above the estimate's 18.7
     - 72.9
     - 6.8
     - 496
   * - phase nodes, channel and trims
     -
     -
     - 9.9
     - 6.85 (wire-load study)
     - 68
   * - xp, xn
     - 40
     - 2.3 each
     - 15.6, 17.1
     - 6.3, 11.4
     - 98, 195
   * - rb
     - 15
     - 1.9
     - 21.3
     - 8.1
     - 172
   * - pm, nm
     - 5
     - 8 together
     - 16.7, 17.7
     - 0.3, 0.9
     - 5, 16
   * - MIM bottom plates
     - 20
     - 6
     - 56.1
     - 3.4
     - 190
   * - stack and keeper nodes
     - 10
     - 8
     - 119.7
     - 1.5 and 0.8
     - 115 and 34
   * - all together
     - 145
     -
     -
     -
     - 878 (taken out at once)

The single removals add up to more than the 878 ps saved by taking every group out at once,
because coupling between two groups counts in both. The extracted ring at ss adds 808 ps to the
991.7 ps of the schematic, 5.6 times its budget.

Extracted ring at every corner
------------------------------

The ring-alone bench runs the extracted ring with the bias block and a buffer on every phase, and
nothing else. It probes band 0 at 1.2 V and band 7 at 0.5 V on the extraction, band 0 at 1.2 V on
the schematic from ``spice/`` for the speed ratio, and then settles the ring at the band and
control voltage nearest 800 MHz. The figures come from ``signoff run signoff/ring.toml -j 2`` at
commit eb823a9, whose extracted netlist is the same as that of commit ab8d4ce. The bench minutes
are those of that run, two benches at a time on a shared machine.

.. list-table:: Ring-alone bench, extracted ring
   :header-rows: 1

   * - Corner
     - Band 0 at 1.2 V (MHz)
     - Band 7 at 0.5 V (MHz)
     - Schematic, band 0 at 1.2 V (MHz)
     - Ratio
     - Settled at
     - Step error (ps)
     - Bench minutes
   * - tt
     - 672.7
     - 240.7
     - 1425.8
     - 0.472
     - band 0, 1.3 V, 695.6 MHz
     - 0.312
     - 2.3
   * - ss
     - 555.6
     - 213.0
     - 1158.0
     - 0.480
     - band 0, 1.3 V, 568.1 MHz
     - 0.364
     - 2.4
   * - ff
     - 842.4
     - 294.1
     - 1810.2
     - 0.465
     - band 0, 1.08 V, 791.1 MHz
     - 0.332
     - 3.6

The step error is the settled spacing error without mismatch at the point where the ring ran. At ff
that point lies within 2% of 800 MHz and the bench prints it as ``spacing_error_ps``, which meets
spacing_drawn with 0.332 ps against 12 ps (14.48 ps on the first drawn ring). At tt and ss no band
reaches 800 MHz inside the bench's control range, so spacing_drawn is not measured there. Band 7 at
0.5 V stays under 450 MHz at ff, and the nine phase nodes match to 0.009 fF, but band 0 at 1.2 V
reaches 555.6 MHz at ss against 880 MHz.

The fault ``tests/faults/wraparound_long.patch`` routes p7 on an extra track to the channel's right
end, 18.3 fF more than the other phases. In the same sign-off run its copy gave step errors of
46.5, 53.1 and 51.4 ps at tt, ss and ff, and spacing_drawn 51.4 ps at ff. signoff reports the fault
as not caught, because spacing_drawn does not pass at tt and ss without it.

Attempts on the speed target
----------------------------

The tile alone was measured at ss, band 0, 1.2 V as nine copies with a channel estimate on each
phase node. Only layout 3 was committed; the others were drawn from changed copies of the script.

#. MIM units above the right end of the output half, beside the drive half (49.6 x 75.8 um):
   580.8 MHz with 6 fF of channel. The MIM block pushed the tile wide.
#. The same without the free tracks kept beside c, f, r, xp, xn and rb: c 45.9 fF and xp 15.5 fF
   against 48.1 and 16.9, so the spacing bought nothing.
#. MIM units along the edge below the output half, with reserved port columns (this layout, 37.8 x
   74.8 um): 565.9 MHz with 5 fF of channel, 555.6 MHz as the drawn ring.
#. Met3 stubs and met2 tracks at 0.9 and 0.7 um pitch: 546.7 MHz (50.3 x 86.8 um), since the
   longer wires outweigh the lower coupling.
#. The reverse inverter between the two enable gates, the band switches over their arrays and the
   met4 columns 1.4 um apart: 584.4 MHz alone, but as a ring 673.3 MHz at tt in band 0 at 1.2 V
   (the same as layout 3) with step errors of 0.377 ps at tt and ff.
#. Output rows 3.6 um high, with more fingers (61 transistors a stage): 589.7 MHz.
#. A starving current raised by the V2I's output mirror, on an earlier draw of layout 3: 600.1 MHz at 1.5
   times and 618.8 MHz at twice the present mirror. xp, xn and rb are driven by the enable gates,
   which the starving current does not speed up, so spice/ was left unchanged.

Each of these leaves the ring near 0.5 of its schematic. Meeting 880 MHz needs the wiring of xp,
xn, rb and the phase nodes cut three to four times, which routing every terminal on a met3 stub to
a met2 track cannot give.

The generators' own metal sets a floor below any routing. Magic's extraction of the generated
devices alone, each apart and unwired (a scratch run on the flattened ``devices.gds`` of commit
ab8d4ce), puts 4.0 fF on xp, 3.3 fF on xn, 4.2 fF on rb, 1.7 fF on f, 1.1 fF on r and 4.4 fF on c
besides the MIM units, whose own plates add about 1.4 and 2.2 fF a unit. We put these figures on
the stage's nets as capacitance to ground in a scratch netlist and ran it through the tile probe
with 5 fF of channel: nine such tiles would run at 855.6 MHz at ss (1168.8 ps, 305 ps over the
bare schematic) and 1042.2 MHz at tt, in band 0 at 1.2 V. The budget therefore cannot be met by
wiring the present stage, even with no wiring at all, and the enable gates, which drive xp, xn
and rb without starving, must change with it. At tt the same floor leaves room for 800 MHz, so a
tile wired locally could bring the spacing row into reach there.

A search of the stage and V2I sizes with a load model (note on the stage speed at ss) found no
change that keeps the schematic rows and gains more than a few percent there. Widening the enable
gates loads the phase nodes more than it speeds xp, xn and rb. With today's sizes the ring reaches
880 MHz at ss with about 0.26 of this tile's wiring, which sets the target for local wiring.

Wire load the ring can carry
----------------------------

We measured how much wiring the ring can take on its phase nodes before the band plan's corner
points move, with the wire-load study (``python -m phasering.benches.wireload --corner C`` on
commit 3baa776, schematic). It adds the same capacitance to ground on each of the nine stage
outputs, on top of the wire estimate, and runs the band runs' ring deck for 20 ns.

.. list-table:: Ring frequency (MHz) against wiring added to every phase node (schematic)
   :header-rows: 1

   * - Added (fF)
     - tt, band 0, 0.85 V
     - tt, band 0, 1.2 V
     - ss, band 0, 1.2 V
     - ff, band 0, 1.2 V
     - ff, band 7, 0.5 V
   * - 0
     - 1034.0
     - 1232.3
     - 1008.4
     - 1551.1
     - 424.0
   * - 20
     - 882.0
     - 1075.2
     - 886.0
     - 1346.8
     - 388.1
   * - 40
     - 771.4
     - 956.1
     - 792.2
     - 1193.5
     - 357.7
   * - 80
     - 620.8
     - 787.8
     - 657.2
     - 978.7
     - 309.2

The fastest band at ss falls below 800 MHz with about 38 fF more than the estimate on each phase
node. At ss with 40 and 80 fF added, and at tt with 80 fF, band 7 at 0.5 V gave fewer than five
rising edges in the 20 ns run and was not measured.

Not drawn yet
-------------

- A tile whose inner nodes meet the wiring budget, which needs local wiring on li and met1 in
  place of a met3 stub and a met2 track for every terminal.
- The nine phase buffers, the bias and the rest of the PLL. The ring configuration simulates them
  from their schematics.
- Density fill, a LEF view and antenna checks (signoff does not run antenna rules).
- The ring's layout key in the PLL configuration, and the loop benches on the extracted ring.
