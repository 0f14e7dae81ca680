Drawn ring
==========

The ring is drawn by one script, ``layout/ring.py``, which ``make draw`` runs into ``build/layout``
(``stage.gds``, ``ring.gds`` and the generated devices). GDS is never committed, so every sign-off
run draws it afresh. ``make layout`` draws it and runs DRC and LVS of the ring configuration
(``signoff run signoff/ring.toml --only drc,lvs``).

Stage tile
----------

Every transistor and MIM array comes from the kit's Magic device generators
(``magic::gencell sky130::...``), which Magic writes to ``devices.gds``. The script reads them with
``klayout.db``, places them and draws the wiring by hand. Devices wider than 5 um are folded into
equal fingers (the starving pair, Mdp1, Mun4 and Mpsw have finger counts of their own, chosen for
the row height), and LVS merges the fingers back into the schematic's device.

The tile is two halves stacked about the ring zone. Each half is an n row, a routing channel and a
mirrored p row, and both p rows face the zone:

- the driver half, below the zone, holds the starving pair (Mnst, Mpst), the keeper and the band
  switches (Msb, Mtb), with the seven MIM units under its n row as three arrays (4, 2 and 1 units);
- the logic half, above the zone and mirrored, holds the input inverter, both enable gates and the
  switch pair (Mpsw, Mnsw) in signal order, so that f, r, xp, xn and rb stay inside it;
- only c, pm, nm, vdd and vss cross the zone, each on one met3 column;
- a device terminal reaches its channel track on a met3 stub, but a series or shared net of two
  neighbouring devices (u1, u3, d1, d3, the c of the Mtb switches, kn, kp) joins on their bars
  instead, and a p and an n terminal of the same net share one column where they line up;
- each crossing column is put where it lengthens the net's tracks least.

The supply, bias and band tracks (vbn, vss, b0, b1, b2, vdd, vbp) are the lowest seven tracks of
the driver half's channel, so they run straight through abutted tiles. The V2I is drawn as one half
of its own, left of the stages, whose vbp and vbn tracks meet the stages' tracks.

Ring
----

The nine tiles are placed in the folded order 0 8 1 7 2 6 3 5 4, so neighbouring stages are at
most two tiles apart and a phase wire spans up to four tiles. The phase wires run on met4 in the
ring zone, one line each, with a vss line on either side of every phase line, so that no two
phases couple through the zone. Every phase wire is carried on as a dummy stub to the length of the
longest (126.9 um), over the V2I where its line has no room on the right, and the f and r columns
cross the whole zone as c does, so every phase node carries nearly the same wire. This needs six
phase lines where the wires alone fit in five. The rst line sits at the top of the zone, and each
stage ties its set and rst to the rst line or to the top vss line as the schematic's reset pattern
asks. The ring's ports are labelled on met2 (V2I and channel tracks) and met4 (rst and the phases)
in the top cell.

Sizes and results
-----------------

The figures below come from commit c2841d0, drawn by ``make draw``. DRC, LVS, extraction and the
ring-alone bench are from ``signoff run signoff/ring.toml -j 2`` (SIGNOFF OPEN, with spacing_drawn
pending), and the stage's from ``signoff run CONFIG --only drc,lvs`` with a scratch configuration
of kind analog that holds the stage alone (``build/layout/stage.gds`` against
``spice/stage.spice``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - DRC (Magic full, KLayout)
     - LVS
   * - stage
     - 29.12 x 72.51
     - 2101
     - 0 and 0
     - match
   * - ring (nine stages and the V2I)
     - 305.41 x 72.51
     - 22032
     - 0 and 0
     - match

The areas are signoff's ``area_um2`` figures. Magic's extraction gives 3047 fF of wiring in the
whole ring (``ring.wiring_fF``). The extraction is of capacitance only and is the same netlist at
every corner.

.. list-table:: Extracted wiring on each node (fF), commit c2841d0
   :header-rows: 1

   * - Node
     - This layout
     - First layout (153ffd4)
   * - phase node (p0 to p8)
     - 79.8 to 83.7
     - 104 to 133
   * - of which coupling to other phases
     - 5.0 to 6.2
     - 12 to 31
   * - of which coupling to the MIM bottom plates
     - 15.2
     - not split out
   * - xp, xn, rb
     - 14.0, 14.0, 16.6
     - 34, 27, 26
   * - pm, nm
     - 15.0, 19.8
     - 14, 13.5
   * - sb0, sb1, sb2 (MIM bottom plates)
     - 11.5, 14.3, 19.5
     - 12.8, 17.4, 28.9
   * - u1 to u3, d1 to d3
     - 4.8 to 11.5
     - 7.7 to 18.4

Seven of the phase nodes carry 83.4 to 83.7 fF. Phases 0 and 7, whose wires touch the tile beside
the V2I and whose dummy stubs run over the V2I, carry 79.8 and 80.8 fF. The coupling from c to the
bottom plates sits in parallel with the MIM units and costs little speed. The estimate in the
wire-load file is 18.7 fF on a phase node.

The ring-alone bench runs the extracted ring with the bias block and a buffer on every phase, and
nothing else. The probe frequencies below were read from the probe waveforms of that run, and the
schematic's from ``signoff sim signoff/ring.toml ring_alone --corner CORNER --schematic`` at the
same commit (the schematic has not changed since commit 5bbf441).

.. list-table:: Ring-alone bench, extracted layout of commit c2841d0
   :header-rows: 1

   * - Corner
     - Band 0 at 0.85 V (MHz)
     - Band 0 at 0.95 V (MHz)
     - Band 0 at the bench's stop (MHz)
     - Extracted over schematic at 0.85 V
   * - tt
     - 571
     - 621
     - 733 at 1.3 V
     - 0.51 (band 1: 530 against 1036)
   * - ss
     - 501
     - 533
     - 600 at 1.3 V
     - 0.52 (band 1: 462 against 885), 0.60 (band 3: 394 against 661)
   * - ff
     - 681
     - 751
     - 796 at 1.021 V
     - 0.57 (band 3: 560 against 980)

The tt schematic figure for band 1 is that of commit 5bbf441, since the later ff run of the
schematic reused its folder. The first layout gave 391, 348 and 460 MHz in band 0 at 0.85 V.

At ff band 0 reaches 800 MHz, so the bench measures the row there: 795.6 MHz at vctrl 1.021 V, with
a spacing error of 14.48 ps against the row's 12 ps, settled steps of 125.2 to 153.9 ps. The
schematic gives 0.016 ps at ff. At tt and ss no band reaches 800 MHz, so the row is not measured
there, and spacing_drawn stays pending. A shorter run of the same layout before the f and r
columns were carried across the zone and without the shields (commit 20ee294, ``signoff run
signoff/ring.toml -j 2``) gave 13.20 ps at ff, and a variant with the shields but short columns,
which was not committed, gave 11.97 ps (``signoff sim signoff/ring.toml ring_alone --corner ff``). The uneven steps are not explained by the phase loads, which differ by 5 %, and the
cause has not been found yet.

How the wire load divides was measured by taking groups of extracted capacitors out of the tt probe
deck of band 0 at 0.85 V (ngspice on the bench's own probe deck, not a sign-off figure, commit
e647ae3 at 596 MHz): without the phase nodes' wiring the ring ran at 877 MHz, without that of xp and
xn at 704 MHz, without that of the bottom plates at 660 MHz and without that of rb at 637 MHz. With
no extracted wiring at all it ran at 1174 MHz (commit d406cc0).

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
node, and it loses the 1000 MHz kept for layout with any added wiring at all. A drawn ring must
therefore keep each phase node within about 20 fF of the estimate's 18.7 fF, or the stage must
gain speed before the loop moves onto the extracted ring. The drawn ring above carries 79.8 to
83.7 fF on each phase node, about 62 fF more than the estimate. With 80 fF added the table gives
621 MHz at tt, band 0, 0.85 V, against 571 MHz on the extracted ring, whose inner nodes carry
wiring too. The inner nodes are not in this study. At ss with 40 and 80 fF added, and at tt with
80 fF, band 7 at 0.5 V gave fewer than five rising edges in the 20 ns run and was not measured.

Not drawn yet
-------------

- A tile near the 20 um pitch. The tile is 29.1 um wide, set by the met3 stub columns and the
  four l = 4 um keeper devices, and 72.5 um tall, much of it the 15 um ring zone that c, pm and nm
  cross.
- The nine phase buffers, the bias and the rest of the PLL. The ring configuration simulates them
  from their schematics.
- Density fill, a LEF view and antenna checks (signoff does not run antenna rules).
- The ring's layout key in the PLL configuration, and the loop benches on the extracted ring.
