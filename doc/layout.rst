Drawn ring
==========

The ring is drawn by one script, ``layout/ring.py``, which ``make draw`` runs into ``build/layout``
(``stage.gds``, ``ring.gds`` and the generated devices). GDS is never committed, so every sign-off
run draws it afresh. ``make layout`` draws it and runs DRC and LVS of the ring configuration
(``signoff run signoff/ring.toml --only drc,lvs``), and ``make layout-plot`` draws it and renders
the figure below with ``layout/plot.py``.

.. figure:: plots/ring_layout.png
   :width: 100%

   The ring of commit b0238b7, drawn by ``make draw`` and rendered by ``make layout-plot``. Stages
   0 to 4 run left to right in the upper row, stages 8 to 5 right to left in the lower row, turned
   half round, with the V2I below stage 4 and the phase channel between the rows. Stage tile
   37.63 x 59.47 um, ring 218.02 x 139.74 um.

Floorplan
---------

A phase node is a three-ended net: stage k drives the forward input of stage k+1 and the reverse
inverter of stage k-1. With stages 0 to 4 in the upper row and stages 8 to 5 below stages 0 to 3,
every phase net spans at most two pitches. The nets of stages 8, 0, 4 and 5 cross the channel and
the others stay on one side of it. The lower row is turned half round, so its tiles also present
their ports to the channel and each stage keeps its f port on the side of the stage before it.

Each tile's f port sits at its left edge, its c port 2.0 um in and its r port 19.7 um in. An inner
net then spans 55.9 um (1.49 pitches), and the net of stage 5 spans 57.8 um, the longest.

Stage tile
----------

Every transistor and MIM array comes from the kit's Magic device generators
(``magic::gencell sky130::...``), which Magic writes to ``devices.gds``. The script reads them with
``klayout.db``, places them and draws the wiring by hand. The tile is built from two halves, each
an n row, a channel of met2 tracks and a mirrored p row, as in the first drawn ring:

- The output half faces the phase channel. It holds both enable gates, the switch pair, the reverse
  inverter, the keeper and the band switches, so c, xp and xn never leave it. The f gates come
  first, so f reaches its port at the tile's left edge, and the band switches come last.
- The MIM units lie along the tile's edge below the output half, in three arrays (4, 2 and 1
  units) from 7.0 um in, so each bottom plate rises on its own column towards the band switches at
  the right end of the rows. The bottom plates end 4.8 um short of the tile's right edge, because
  a plate beside the next tile's f port would load the stages at the ends of a row unevenly
  (Attempts on the speed target). The top plates join on a met4 bar, which meets c on a column of
  its own over the first array. The f and c ports pass left of the arrays and the r port in a
  3.2 um gap between the first two, 1.34 um clear of the plates (capm.11).
- The drive half is mirrored above, so the two p rows face each other. It holds the starving pair,
  the set and reset inverters, the stack breaks (Mun4, Mup1, Mdp1, Mdn3) and the long keeper
  devices.
- pm, nm, u2, u3, d1, d3, kp, kn, set, rstb, vdd and vss cross between the halves on met4 columns,
  each from a via stack on its track in one half to one in the other.
- The drive half's channel holds vbn, vss, vdd and vbp as its lowest tracks, so they line up with
  the V2I, which is drawn as a half of its own. The output half's channel holds b2, b1, b0, vss and
  vdd as its highest tracks, where the stubs from the n row, the ports and the bottom plates do not
  cross them.

The wiring inside a row is local:

- Each device is turned so that its first stripe carries the net of the last stripe of the device
  to its left, or, where it cannot, so that its last stripe carries a net of the device to its
  right. Two such stripes are joined on met1 between the devices and need no column.
- A net whose every terminal lies in one joined run needs no stub (u1 between Mun1 and Mun2, d2
  between Mdp3 and Mdp2). Every other net leaves its device once, on a met3 stub from a met2 level
  at the top of its stripes, next to the channel. A minimum device with no room for two levels
  takes one net down to a met1 bar below it instead.
- Nets whose spans lie apart share a channel track. The tracks are packed from the drawn stubs,
  with a net two tracks above any net whose stub from the other row lands within a pitch, and the
  halves are drawn again from the packing until no two nets on one track meet. The output half's
  channel holds 17 tracks for 25 nets, and the drive half's 12 for 16.
- A track of a net inside the stage is 0.14 um wide and widens to 0.28 um only at its vias.

Series stacks are joined on met1 between neighbouring devices rather than drawn as one diffusion.
A two-finger device from the generator carries its two gate pads 0.15 um apart, which poly.2 allows
only once they are joined, so it cannot hold two gates of different nets. The fingers of one folded
device share their diffusion as before.

Devices are folded only where they are taller than their row:

.. list-table:: Row heights and fingers
   :header-rows: 1

   * - Half
     - Finger height (um)
     - Folded devices
   * - output
     - 3.6
     - Mpsw in four fingers, Mrp, Mdp2 and Mdp3 in three, Mnsw, Mun1, Mun2, Mrn and Msb2 in two
   * - drive
     - 7.2
     - Mnst in six, Mpst in five, Mdp1 in four, Mun4 in three, Mup1 in two
   * - V2I
     - 10.8
     - Mma in 16, Mda in 4, Mdn, Mcn and Mdp in 2

The extracted ring holds 633 devices besides its MIM units (67 transistors a stage, and the V2I's
29 transistors and resistor) against the schematic's 350 and the 498 of the two-row ring of commit
eb823a9. The shorter rows cost the extra fingers.

The script reads every size from ``spice/stage.spice``. With every transistor of the stage 1.5 times
as wide (a scratch change, not committed), the tile draws at 40.15 x 60.71 um, and the stage and the
ring pass DRC and LVS against the widened schematic.

Phase channel
-------------

The channel holds four phase tracks, each between two grounded lines 1.8 um away (three met4
pitches), so every phase line has the same neighbours at the same spacing. Port columns drop on
met3 from both rows to their net's line. The script chooses the track of each net so that no drop
from one row meets a drop from the other, and so that drops cross as few other phase lines as they
can: p2 and p6 take the top track, p0, p4 and p8 the second, p5 and p1 the third and p7 and p3 the
bottom one.

Every line has the common length of 58.6 um, the span of the longest net with its end pads, and
runs on past its outermost drops where it is shorter. The lines then differ only by their drops,
so each phase is trimmed by a further length of line (``TRIM_NM``, up to 15.94 um) computed from
the extraction's figures at about 0.105 fF per um, in four passes.

A vss and a rst line run along the outer edge of each row, and each stage ties its set and rst to
them as its reset state asks. b0, b1, b2, vdd, vss and rst join the two rows in columns left of the
channel, and vbp and vbn in columns right of stage 4 and the V2I. The ring's ports are labelled on
met2 and met3 (V2I tracks and edge columns) and met4 (rst and the phases) in the top cell.

Sizes, DRC and LVS
------------------

The figures below come from commit b0238b7: ``signoff run signoff/ring.toml -j 2`` for the ring,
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
     - 37.63 x 59.47
     - 2238
     - 0 and 0
     - match
   * - ring (nine stages and the V2I)
     - 218.02 x 139.74
     - 30430
     - 0 and 0
     - match

The ring's area is signoff's ``ring.area_um2`` figure. The tile is 15.3 um lower than the two-row
tile of commit eb823a9, because its rows are shorter and its channels hold fewer tracks, and the
ring is 19% smaller.

Extracted wiring
----------------

The extraction is of capacitance only and is the same netlist at every corner. Each figure is the
sum of every capacitor that touches the node, to ground or to another net.

.. list-table:: Wiring of the stage tile extracted alone (fF)
   :header-rows: 1

   * - Node
     - Locally wired tile (b0238b7)
     - Two-row tile (eb823a9)
   * - c, f, r
     - 42.8, 11.1, 6.5
     - 48.3, 15.0, 9.6
   * - xp, xn
     - 11.3, 13.0
     - 15.6, 17.1
   * - rb
     - 17.0
     - 21.3
   * - pm, nm
     - 15.7, 15.7
     - 16.7, 17.7
   * - sb0, sb1, sb2 (MIM bottom plates)
     - 7.6, 13.2, 20.2
     - 12.7, 18.1, 25.3
   * - u1, u2, u3, d1, d2, d3
     - 3.6, 19.7, 11.4, 18.1, 4.3, 17.1
     - 5.6, 18.9, 12.3, 20.7, 7.8, 13.2
   * - cb, kp, kn
     - 10.3, 10.5, 9.7
     - 16.6, 10.6, 14.0

Of c's 42.8 fF, 15.2 fF couple it to the bottom plates. In band 0 every bottom plate hangs behind
its MIM unit, which is several times larger, so that share barely loads c. A scratch copy of the
extracted tile without the c to sb capacitors runs 2.3 ps faster in the tile probe at ss, against
391 ps for all of the phase nodes' wiring. The joined runs and the stubs from the tops of the
stripes cut xp, xn and rb by 20 to 28%, but u2, d3 and the other crossing nets still carry a met4
column and a track in each half.

In the ring every phase node carries 69.63 to 69.64 fF (``ring_alone.phase_wiring_spread_ff`` =
0.010 fF), of which 25.7 to 25.9 fF goes to the supplies and static nets, 16.1 to 16.2 fF to the
MIM bottom plates, 22.9 fF to the stages' inner nodes and 4.6 to 4.8 fF to other phases (a scratch
sum over ``signoff extract signoff/ring.toml`` at the same commit). The two-row ring of commit
eb823a9 carried 82.85 to 82.86 fF, of which 9.3 to 9.7 fF went to other phases.

Wiring budget
-------------

The budget is one of added period at ss, band 0, vctrl 1.2 V. The schematic with the wire estimate
runs at 1008 MHz there (991.7 ps) and the extracted ring must reach 880 MHz (1136.4 ps), so all
extracted wiring together may add 145 ps, or 273 ps over the bare schematic (1158 MHz, 863.6 ps).
Each node's cost was measured on nine copies of the extracted tile with 5 fF of channel on each
phase node (``.venv/bin/python layout/tile_probe.py STAGE --corner ss --without GROUP ...`` on the
tile of commit b0238b7, extracted). The copies run at 625.2 MHz (1599.6 ps), against 565.9 MHz
(1767.0 ps) for the two-row tile of commit eb823a9, and the table gives the period each group's
wiring adds, read as the period saved by taking it out alone.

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
     - 60.4
     - 6.5
     - 391
   * - phase nodes, channel and trims
     -
     -
     - 9.2
     - 6.85 (wire-load study)
     - 63
   * - xp, xn
     - 40
     - 2.3 each
     - 11.3, 13.0
     - 6.1, 12.7
     - 69, 165
   * - rb
     - 15
     - 1.9
     - 17.0
     - 9.3
     - 158
   * - pm, nm
     - 5
     - 8 together
     - 15.7, 15.7
     - 0.6, 0.5
     - 10, 8
   * - MIM bottom plates
     - 20
     - 6
     - 41.0
     - 3.5
     - 143
   * - stack and keeper nodes
     - 10
     - 8
     - 104.7
     - 1.2 and 0.8
     - 92 and 25
   * - all together
     - 145
     -
     -
     -
     - 696 (taken out at once)

The channel row is the ring's phase-node total less the tile's c, f and r. The single removals add
up to more than the 696 ps saved by taking every group out at once, because coupling between two
groups counts in both. Against the two-row tile the wiring adds 182 ps less, most of it on the
phase nodes (105 ps), the bottom plates (47 ps), xn (30 ps) and xp (29 ps). The extracted ring at
ss adds 635 ps to the 991.7 ps of the schematic, 4.4 times its budget.

Extracted ring at every corner
------------------------------

The ring-alone bench runs the extracted ring with the bias block and a buffer on every phase, and
nothing else. It probes band 0 at 1.2 V and band 7 at 0.5 V on the extraction, band 0 at 1.2 V on
the schematic from ``spice/`` for the speed ratio, and then settles the ring at the band and
control voltage nearest 800 MHz. The figures come from ``signoff run signoff/ring.toml -j 2`` at
commit b0238b7 (extracted), with those of commit eb823a9 in brackets. The bench minutes are those
of that run, two benches at a time on a machine shared with another job.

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
     - 744.8 (672.7)
     - 254.0 (240.7)
     - 1425.8
     - 0.522 (0.472)
     - band 0, 1.246 V, 757.0 MHz
     - 0.291 (0.312)
     - 2.8 (2.3)
   * - ss
     - 614.6 (555.6)
     - 223.3 (213.0)
     - 1158.0
     - 0.531 (0.480)
     - band 0, 1.3 V, 627.7 MHz
     - 0.465 (0.364)
     - 2.6 (2.4)
   * - ff
     - 933.7 (842.4)
     - 313.1 (294.1)
     - 1810.2
     - 0.516 (0.465)
     - band 0, 0.9475 V, 801.1 MHz
     - 0.306 (0.332)
     - 5.2 (3.6)

The step error is the settled spacing error without mismatch at the point where the ring ran. At ff
that point lies within 2% of 800 MHz and the bench prints it as ``spacing_error_ps``, which meets
spacing_drawn with 0.306 ps against 12 ps. At tt and ss no band reaches 800 MHz inside the bench's
control range, so spacing_drawn is not measured there. At tt the bench settles the ring at 1.246 V,
its linear estimate of the control voltage for 800 MHz, where the ring runs at 757.0 MHz. Band 7
at 0.5 V stays under 450 MHz at ff, the nine phase nodes match to 0.010 fF and the step error
stays under 0.5 ps at every corner, but band 0 at 1.2 V reaches 614.6 MHz at ss against 880 MHz.
The ring holds 27% more devices than that of commit eb823a9, and its bench took up to 45% longer a
corner in this run.

The fault ``tests/faults/wraparound_long.patch`` routes p7 on an extra track to the channel's right
end, 18.7 fF more than the other phases. In the same sign-off run its copy gave step errors of
42.2, 48.1 and 57.8 ps at tt, ss and ff, and spacing_drawn 57.8 ps at ff. signoff reports the fault
as not caught, because spacing_drawn does not pass at tt and ss without it.

Attempts on the speed target
----------------------------

The tile alone was measured at ss, band 0, 1.2 V as nine copies with a channel estimate on each
phase node. The first seven layouts are those of the two-row tile. Only layout 3 was committed
(commit eb823a9); the others were drawn from changed copies of the script.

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

The locally wired tile was reached in the steps below, each drawn from a changed copy of the script
and measured alone with ``layout/tile_probe.py`` at ss, band 0, 1.2 V with 5 fF of channel
(extracted). A step marked kept stays in the later ones.

.. list-table:: Steps to the locally wired tile
   :header-rows: 1

   * - Layout
     - Tile at ss (MHz)
     - Outcome
   * - rows of layout 3, neighbouring stripes of one net joined on met1, no stub for a net inside a
       joined run, a channel holding only the nets that still have stubs
     - 565.2
     - kept
   * - rows reordered to gather c, xn and xp, with and without shared tracks
     - 529.0, 536.4
     - dropped
   * - band switches and the c devices at the left ends of the rows, then stubs from the stripe
       tops and 0.14 um local tracks
     - 518.0, 521.5, 537.5
     - dropped
   * - rows of layout 3 with shared tracks, stubs from the stripe tops and 0.14 um local tracks
     - 585.5
     - kept
   * - output rows 3.6 um high (61 transistors a stage)
     - 606.4
     - kept
   * - output rows 2.4 um high (68 transistors a stage)
     - 607.0
     - dropped, more devices for nothing
   * - drive rows 7.2 um high (67 transistors a stage)
     - 615.3
     - kept
   * - the switch pair and the keeper first in both output rows, the p row's band switches after
       them
     - 548.0
     - dropped
   * - the output half's global tracks at the top of its channel
     - 616.5
     - kept
   * - devices turned to join their right neighbour, wider search for the met4 columns
     - 617.0
     - kept
   * - MIM arrays one unit high (48.3 um wide tile)
     - 613.4
     - dropped
   * - MIM arrays from 10.0 and from 12.5 um in
     - 623.2, 629.2
     - the second committed as c5a5491
   * - c meeting the plate bar over the first array with its port 2.0 um in, then a 1.0 um gap
       between the bar and the output half
     - 632.6, 634.6
     - kept
   * - channel tracks at 0.56 um pitch
     - 617.8, with met3 spacing errors
     - dropped
   * - MIM arrays from 7.0 um in
     - 625.2
     - committed as b0238b7
   * - output rows 4.8 um high on the tile of b0238b7
     - 616.8
     - dropped

Commit c5a5491 went through the ring configuration (``signoff run signoff/ring.toml -j 2``,
extracted). Band 0 at 1.2 V reached 745.9, 616.1 and 933.6 MHz at tt, ss and ff, and the phase
nodes matched to 0.002 fF, but the step error without mismatch rose to 1.206, 1.273 and 1.265 ps
against the 0.5 ps target. Its bottom plates ended 1.2 um from the tile's right edge, beside the
next tile's f port, so the stages at the ends of each row, which have no such neighbour on one
side, stepped unevenly. With the arrays from 7.0 um in, the plates end 4.8 um short of the edge and
a single ``signoff sim`` of the ring-alone bench at tt on that layout gave 0.373 ps, with band 0 at
1.2 V at 744.8 MHz.
The tile probe gives up 9 MHz of the 634.6 for it.

A search of the stage and V2I sizes with a load model (note on the stage speed at ss) found no
change that keeps the schematic rows and gains more than a few percent there. Widening the enable
gates loads the phase nodes more than it speeds xp, xn and rb. With today's sizes the ring reaches
880 MHz at ss with about 0.26 of the two-row tile's wiring (commit b63c6ff), which sets the target for
local wiring.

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

- A tile whose inner nodes meet the wiring budget. The locally wired tile still leaves one stub
  and a shared track for every net that crosses a row, and a met4 column for every net that
  crosses between the halves.
- The nine phase buffers, the bias and the rest of the PLL. The ring configuration simulates them
  from their schematics.
- Density fill, a LEF view and antenna checks (signoff does not run antenna rules).
- The ring's layout key in the PLL configuration, and the loop benches on the extracted ring.
