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
equal fingers, and the gate contacts of a folded device all sit on the channel side, joined in a
comb of poly, li and met1.

The tile has two rows about one routing channel:

- the n devices below the channel, the p devices above it mirrored, each row on its own tap and
  met1 rail (vss below, vdd above);
- every device terminal goes to the channel on a met3 stub, and every net has its own met2 track;
- a p stub and an n stub share a column only where the p net's track lies at least two tracks
  above the n net's, so the stubs never touch (the track order sorts nets by the share of their
  stubs that come from the p row);
- the seven MIM units sit above the p row as three arrays (4, 2 and 1 units, one per band bit),
  their top plates joined on met4 to c;
- a ring zone of met2 between the channel and the p row is left empty in the tile, and the
  stage's f, r, c, set, rst and vss go up into it on columns of their own.

The supply, bias and band tracks (vbn, vss, b0, b1, b2, vdd, vbp) are the lowest seven tracks of
every channel, so they run straight through abutted tiles. The V2I is drawn the same way in a tile
of its own, placed left of the stages, whose vbp and vbn tracks meet the stages' tracks.

Ring
----

The nine tiles are placed in the folded order 0 8 1 7 2 6 3 5 4, so neighbouring stages are at
most two tiles apart. The ring zone carries a vss line, the rst line and the phase wires p0 to p8,
which the script packs into five tracks. The seven tracks of the zone are 0.84 um apart to keep
the coupling down. Each stage ties its set and rst to the rst or vss line as the schematic's reset
pattern asks. Every port of the ring is labelled on met2 in the top cell.

Sizes and results
-----------------

The figures below come from commit 153ffd4, drawn by ``make draw``. DRC, LVS and extraction are
from ``signoff run signoff/ring.toml -j 2`` (SIGNOFF OPEN, with spacing_drawn pending), and the
stage's from ``signoff run CONFIG --only drc,lvs`` with a scratch configuration of kind analog that
holds the stage alone (``build/layout/stage.gds`` against ``spice/stage.spice``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - DRC (Magic full, KLayout)
     - LVS
   * - stage
     - 62.64 x 46.23
     - 2873
     - 0 and 0
     - 45 devices and 12 ports match
   * - ring (nine stages and the V2I)
     - 607.09 x 46.23
     - 27844
     - 0 and 0
     - 414 devices and 17 ports match

The areas are signoff's ``area_um2`` figures. Magic's extraction gives 4018 fF of wiring in the
whole ring (``ring.wiring_fF``) and 104 to 133 fF on each phase node, where the schematic's
estimate in the wire-load file is 18.7 fF (11 fF of routing and 7.7 fF of MIM bottom plate). Of
that, 12 to 31 fF is coupling to the other phase nodes.

The ring-alone bench (``phasering.benches.ring_alone``) runs the extracted ring with the bias
block and a buffer on every phase, and nothing else (``signoff run signoff/ring.toml -j 2``,
extracted layout). The probe frequencies below were read from that run's probe waveforms. No band
reaches 800 MHz at any corner, so spacing_drawn is not measured and stays pending.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 at 0.85 V (MHz)
     - Band 0 at 0.95 V (MHz)
     - Band 0 at 1.3 V (MHz)
   * - tt
     - 391
     - 428
     - 520
   * - ss
     - 348
     - 373
     - 428
   * - ff
     - 460
     - 514
     - 653

The 1.3 V column is the frequency that the bench reports when it stops, at the top of its control
range. The cause and the planned fix are in the note on the drawn ring's speed.

The same bench on the schematic ring, without any wire load, meets the row: band 3 at 0.874 V runs
at 800.84 MHz with a spacing error of 0.021 ps (``signoff sim signoff/ring.toml ring_alone --corner
tt --schematic``, commit 5bbf441). Its probes give 1036 MHz in band 1 and 890 MHz in band 2 at
0.85 V, so the drawn ring has to come within about a factor of 1.5 of the schematic's speed before
band 0 reaches 800 MHz.

Not drawn yet
-------------

- The compact tile. The wire-load estimate assumed a 20 um pitch with four device rows and the MIM
  units stacked above. The tile is 62.6 um wide, and the internal nets of a stage run the tile's
  width too.
- Dummy stubs on the shorter phase wires, so that every phase node carries the same load.
- The nine phase buffers, the bias and the rest of the PLL. The ring configuration simulates them
  from their schematics.
- Density fill, a LEF view and antenna checks (signoff does not run antenna rules).
- The ring's layout key in the PLL configuration, and the loop benches on the extracted ring.
