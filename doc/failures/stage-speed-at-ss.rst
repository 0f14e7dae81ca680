Stage: speed at the top of the control range at ss
==================================================

The drawn ring runs at 555.6 MHz at ss in band 0 at vctrl 1.2 V against the 880 MHz that the
wiring budget asks for (layout notes, Wiring budget). We searched for a stage and V2I sizing that
reaches 880 MHz there with a layout-like wiring load while every schematic row stays met, and
then a reservoir of charge on pm and nm. None reached 880 MHz, and spice/ is unchanged.

Load model
----------

``layout/stage_load.py`` adds every capacitor of the stage tile extracted alone, scaled by a
factor, to the schematic stage (or a changed copy of it), and runs nine such stages with the
schematic V2I, bias and phase buffers through the ring-alone probe. Where the factor is not 0,
each phase node also carries 5 fF of channel. The tile was drawn by ``make draw`` on commit
b63c6ff and extracted with ``signoff extract`` on a scratch configuration that holds the stage
alone.

.. list-table:: Calibration at ss, band 0, 1.2 V, present sizes, two-row tile
   :header-rows: 1

   * - Netlist
     - Frequency (MHz)
   * - load model, factor 1.0
     - 561.0
   * - tile probe on the same extraction (extracted devices, 5 fF of channel)
     - 565.9
   * - extracted ring, ring-alone bench (commit eb823a9)
     - 555.6
   * - load model, factor 0.5
     - 741.8
   * - load model, factor 0 (schematic without wiring)
     - 1158.0

The model lands within 1% of the tile probe and the drawn ring. With the present sizes it reaches
925.2, 854.1 and 793.8 MHz at factors 0.2, 0.3 and 0.4, so 880 MHz needs about 0.26 of that tile's
wiring.

We repeated the calibration on the locally wired tile (``make draw`` on commit 7378b27, the stage
extracted alone in the same way). Every run of the sections below that names this tile uses this
extraction.

.. list-table:: Calibration at ss, band 0, 1.2 V, present sizes, locally wired tile
   :header-rows: 1

   * - Netlist
     - Frequency (MHz)
   * - load model, factor 1.0
     - 629.3
   * - tile probe on the same extraction (``layout/tile_probe.py STAGE --corner ss``)
     - 625.2
   * - extracted ring, ring-alone bench (commit b0238b7)
     - 614.6
   * - load model, factor 0.75
     - 704.2
   * - load model, factor 0.5
     - 800.9
   * - load model, factor 0 (schematic without wiring)
     - 1158.0

The model lands within 0.7% of the tile probe and 2.4% above the extracted ring. It reaches
961.6, 900.9 and 847.8 MHz at factors 0.2, 0.3 and 0.4, so 880 MHz needs about 0.34 of this
tile's wiring, or about 0.30 if the model's 2.4% over the extraction is taken off.

Where the period goes
---------------------

A by-hand copy of the probe deck with the inner nodes of stage 1 saved shows the order of events
before c crosses vdd/2 (ss, band 0, 1.2 V):

.. list-table::
   :header-rows: 1

   * - Event before c rises (ps)
     - Factor 0
     - Factor 1.0
   * - r falls
     - 242
     - 502
   * - f rises
     - 192
     - 396
   * - rb rises
     - 148
     - 316
   * - xp falls
     - 106
     - 243

The falling edge is alike, with xn rising 76 and 166 ps before c falls. The reverse inverter's
output is the last input on both edges, and c itself takes 200 ps (factor 0) and 400 ps (factor
1.0) from 20% to 80%. At this point vbp sits at 0.28 V and pm falls to 1.28 V, so Mpst works in
triode and sets the pull-up current together with Mpsw. A stronger V2I therefore buys little.

Attempts
--------

Each attempt is a scratch copy of the netlists, changed one device group at a time and then in
combination, run with ``.venv/bin/python
layout/stage_load.py STAGE_EXTRACTION --stage COPY --v2i COPY --factor 0 0.5 1.0`` at ss, band 0,
1.2 V (schematic with the load model). The last column is band 7 at 0.5 V at ff without wiring,
which stands for the f_min row (ring bench 424.0 MHz against at most 500 with the present sizes).

.. list-table:: Ring frequency (MHz), schematic with the load model
   :header-rows: 1

   * - Change
     - Factor 0
     - Factor 0.5
     - Factor 1.0
     - ff, band 7, 0.5 V
   * - none
     - 1158.0
     - 741.8
     - 561.0
     - 464.6
   * - Mdp2 and Mdp3 at 14.4 um
     - 1085.9
     - 722.9
     - 558.9
     -
   * - Mdp1 at 57.6 um
     - 1167.4
     - 748.6
     - 566.6
     -
   * - Mdp1, Mdp2 and Mdp3 at 1.5 times
     - 1091.5
     - 727.2
     - 562.3
     -
   * - Mrp and Mrn at 1.5 times
     - 1135.0
     - 742.0
     - 565.1
     -
   * - Mrp and Mrn at twice
     - 1085.5
     - 724.8
     - 557.1
     -
   * - Mrn at 3.15 um
     - 1135.4
     - 726.6
     - 550.0
     -
   * - Mun1 and Mun2 at 9 um, Mun4 at 27 um
     - 1122.6
     - 731.1
     - 556.8
     -
   * - Mup2 and Mup3 at 4.8 um
     - 1099.2
     - 719.0
     - 549.1
     -
   * - Mdn1 and Mdn2 at 2.4 um
     - 1104.8
     - 720.7
     - 549.9
     -
   * - Mpsw at 18 um
     - 1145.3
     - 740.5
     - 561.3
     -
   * - Mnsw at 10.8 um
     - 1117.4
     - 732.9
     - 559.9
     -
   * - Mtb0 to Mtb2 at 1 um long
     - 1129.2
     - 730.0
     - 554.2
     -
   * - V2I output mirror (Mma) at 1.5 times
     - 1208.1
     - 785.8
     - 599.0
     -
   * - Mma at twice
     - 1233.6
     - 807.5
     - 617.5
     -
   * - V2I resistor at half its length (3.65 um)
     - 1185.7
     - 766.2
     - 582.2
     - 465.0
   * - Mnst and the V2I's vbn diode and copy at 1.5 times the width
     - 1213.3
     - 778.9
     - 588.5
     -
   * - Mnst 86.4 um by 2 um, diode and copy at half
     - 1267.8
     - 822.0
     - 620.7
     - 765.1
   * - Mpst 50.4 um by 0.75 um, Mdp at half
     - 1243.4
     - 776.2
     - 579.0
     -
   * - Mpst 67.2 um by 1 um, Mdp at half
     - 1302.9
     - 812.9
     - 601.4
     - 478.0
   * - Mpst 100.8 um by 1.5 um, Mdp at half
     - 1336.2
     - 845.1
     - 629.9
     - 483.7
   * - nfet of 24 um by 1 um as a capacitor on pm, pfet of the same size on nm
     - 1406.1
     - 885.0
     - 650.1
     - 1197.5
   * - Mpst 67.2 um by 1 um, Mnst 64.8 um, V2I diodes and copy to match
     - 1370.9
     - 859.3
     - 634.0
     - 551.3
   * - as above, with Mdp1 at 57.6 um
     - 1388.3
     - 870.7
     - 642.5
     - 558.1
   * - as above, with Mma at 1.5 times
     - 1416.5
     - 904.3
     - 675.5
     - 756.2
   * - Mpst 100.8 um by 1.5 um, Mnst 64.8 um, V2I diodes and copy to match
     - 1414.1
     - 897.6
     - 667.0
     - 546.7

Every enable-gate device that was widened slowed the ring at factor 0 and 0.5. Its gate sits on
f, r or rb, and the phase nodes cost more than xp, xn and rb gain. A smaller Mrn slowed it, and
so did Mtb made wider or longer.

The speed that the longer starving devices give comes from the charge that their channel holds on
pm and nm while they run in triode, which Mpsw and Mnsw then pass to c at the start of each edge. A
plain capacitor on pm or nm does the same (200 fF on pm gave 821.3 MHz at factor 0.5), and every
change that reached 880 MHz at factor 0.5 adds such charge. At low current, however, pm and nm rest
at the supplies between edges, so the stored charge no longer depends on the starving current and
the ring stops being starved: band 7 at 0.5 V at ff rose from 464.6 to 1197.5 MHz. The longer pull-
down device does the same (765.1 MHz), and a wider one moves band 7 to 546.7 to 558.1 MHz, which
would put the ring bench's f_min at about 499 to 509 MHz against its 500 MHz limit if it scales as
the present ring's does. The longer pull-up device moves band 7 far less (478.0 MHz), but it brings
back the paired tokens of the wide starving pfet (note on the wide starving pfet):

.. list-table:: Ring bench at ff, smallest phase step of the sweep (T/9), schematic
   :header-rows: 1

   * - Netlist
     - Smallest step
     - Rows
   * - present sizes
     - 0.991
     - met
   * - Mpst 50.4 um by 0.75 um, Mdp at half, Mdp1 at 57.6 um, V2I resistor at 3.65 um
     - 0.791 (band 6, 0.5 V)
     - met (f_min 429.4 MHz)
   * - Mpst 67.2 um by 1 um, Mdp at half, Mdp1 at 57.6 um, V2I resistor at 3.65 um
     - 0.31 (band 2, 0.5 V)
     - not measured, the bench stops on four tokens not spread

The second netlist reached 808.9 MHz at factor 0.5 and the third 848.9 MHz. A step of 0.79 T/9
lies close to the paired mode (0.6 to 0.75 T/9), so neither was kept. With the longer Mpst, vbp
also settles more slowly: at ff, band 7, 0.5 V, Mpst at 67.2 um by 1 um ran at 475.1 MHz from 6
to 15 ns and 481.8 MHz from 30 to 60 ns, against 464.6 and 464.3 MHz with the present Mpst (a
60 ns copy of the probe deck, no wiring).

Best candidate
--------------

The change that kept the ring rows and the bottom of the range was the V2I resistor at half its
length (3.65 um), which raises the V2I current where gm R is large, at the top of the range. The
ring bench (``signoff sim signoff/pll.toml ring --corner C``, schematic) on commit b63c6ff and on
a scratch copy with the change:

.. list-table:: Ring bench, schematic, before and after
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_min (MHz, at most 500)
     - 342.1 and 342.8
     - 300.2 and 301.6
     - 424.0 and 424.4
   * - f_max (MHz, at least 800)
     - 1232.4 and 1286.2
     - 1008.5 and 1038.2
     - 1551.1 and 1644.9
   * - band_overlap (%, at least 25)
     - 68.55 and 72.09
     - 58.33 and 62.00
     - 74.94 and 78.23
   * - token decay near 800 MHz (ns)
     - 1.029 and 1.036
     - 0.870 and 0.888
     - 1.117 and 1.101
   * - token decay near 500 MHz (ns)
     - 1.764 and 1.787
     - 1.534 and 1.517
     - 2.143 and 2.200

Further figures for the same change:

- Drift at ss (``python -m phasering.benches.drift --corner ss``, schematic): -11.98% on commit
  b63c6ff and -7.09% with the change. The row stays missed.
- Power at tt, 800 MHz, band 2 (a by-hand ring deck with the bias block, the buffers and their
  loads): 7.933 mW before (vctrl 0.8745 V) and 7.933 mW after (vctrl 0.8093 V).
- vbp at -40 C, 1.71 V, band 0, 1.2 V (a by-hand ring deck with the wire estimate at tt and ss
  process): 0.149 and 0.151 V before, 0.132 and 0.133 V after. From 1.2 to 1.3 V the ring gains
  266 MHz/V at ss process before and 222 MHz/V after, so the copy nfet still controls the current
  but with less gain.
- The model bench at tt (``signoff sim signoff/pll.toml model --corner tt``, schematic) gives a
  crossover of 2.637 MHz against the row's 1.6 to 2.4 MHz (1.961 MHz before). The shorter resistor
  raises the current at the lock point as well, and the ring's gain there rises from 674 to 868
  MHz/V (the power deck, 50 mV steps).

It gains only 24.4 MHz at factor 0.5 and breaks the bandwidth row, so it was not committed. The
spacing bench was not run on it.

A milder step, the resistor at 5.5 um, keeps the crossover at tt inside the row (2.167 MHz, phase
margin 59.6 degrees) and gives 1171.0, 753.2 and 571.0 MHz at factors 0, 0.5 and 1.0, with band 7
at ff at 464.8 MHz. At ss the ring bench gives f_max 1022.5 MHz, band_overlap 60.16% and token
decays of 0.882 and 1.533 ns, and the drift bench -9.43%. It was not run at tt and ff, nor on the
spacing bench. A gain of 1.5% does not bring 880 MHz nearer in any useful way, so it was not
committed either.

Charge on pm and nm
-------------------

A capacitor on pm and nm was the largest gain of the sizing search, and it took the starving away
at the bottom of the range. We tried to connect such a reservoir only where it is wanted, first by
the band bits and then by the control level. Each reservoir is an nfet 1 um long on pm (gate on
the reservoir node, source, drain and body on vss) and a pfet of the same size on nm (source,
drain and body on vdd), so W below is the width of each. No MIM reservoir was tried. Every figure
in this section is the schematic with the load model on the locally wired tile
(``layout/stage_load.py`` with a scratch copy of the stage, and of the V2I and ring where they
change, on commit 7378b27), unless a bench is named.

Band-switched reservoir
~~~~~~~~~~~~~~~~~~~~~~~

The first version switched the capacitor's channel to its rail and tied the open channel to pm or
nm. The open capacitor still loads the node through its overlap and depletion capacitance, and
with W = 48 um band 7 at 0.5 V at ff rose from 464.6 to 794.5 MHz (factor 0) and from 318.9 to
432.6 MHz (factor 1.0). The switch was therefore moved between the node and the capacitor's gate:
a pfet of 9.6 um on pm and an nfet of 4.8 um on nm, with a minimum device that ties the open gate
to vdd (pm side) or vss (nm side). A NOR of the band bits in each stage drives the switches where
the reservoir serves band 0 only, a NOR of b1 and b2 where it serves bands 0 and 1, and an inverter
on b2 where it serves bands 0 to 3.

.. list-table:: Band-switched reservoir, schematic with the load model, locally wired tile
   :header-rows: 1

   * - Reservoir
     - ss, band 0, 1.2 V, factor 0 / 0.5 / 0.75 / 1.0
     - ff, band 7, 0.5 V, factor 0 / 1.0
   * - none
     - 1158.0 / 800.9 / 704.2 / 629.3
     - 464.6 / 318.9
   * - W = 24 um directly on pm and nm
     - 1406.1 / 961.7 / - / 737.7
     - 1197.5 / 662.7
   * - band 0, W = 6 um
     - 1273.3 / 868.4 / 757.7 / 672.5
     - 472.1 / 322.0
   * - band 0, W = 12 um
     - 1313.7 / 902.3 / 787.2 / 698.1
     - 472.1 / 322.0
   * - band 0, W = 24 um
     - 1345.9 / 939.2 / 822.6 / 731.1
     - 472.1 / 322.0
   * - band 0, W = 48 um
     - 1356.8 / 961.7 / 847.8 / 757.6
     - 472.1 / 322.0
   * - band 0, W = 96 um
     - - / - / - / 767.8
     -
   * - bands 0 and 1, W = 24 and 48 um
     - 1346.0 / 939.3 / 822.7 / 731.2 and 1356.8 / 961.7 / 847.8 / 757.6
     - 472.1 / 322.0
   * - bands 0 to 3, W = 24 and 48 um
     - 1345.8 / 939.0 / 822.5 / 731.0 and 1356.2 / 961.2 / 847.4 / 757.3
     - 472.1 / 322.0

Band 7 keeps its starving, and the open switches' junctions add 1.6% at factor 0. The band that
holds the reservoir, however, loses its starving over its whole control range, as the unswitched
capacitor did. The overlap below is computed as the ring bench's band_overlap row does, from the
ends of each band at 0.5 and 1.2 V, and a negative figure is a gap between the two bands.

.. list-table:: Band 0 at factor 1.0 (MHz) and overlap of adjacent bands (%), load model
   :header-rows: 1

   * - Reservoir
     - ss, 0.5 / 0.85 / 1.2 V
     - tt, 0.5 / 0.85 / 1.2 V
     - Overlap at ss and tt (bands)
   * - none
     - 427.7 / 549.9 / 629.3
     - 463.5 / 628.0 / 762.3
     - 75.5 and 81.6 (0 and 1), at least 74.3 (ss) over bands 0 to 4
   * - band 0, W = 6 um
     - 530.2 / 615.2 / 672.5
     - 584.9 / 710.0 / 816.3
     - 25.2 and 42.5 (0 and 1)
   * - band 0, W = 12 um
     - 593.7 / 654.4 / 698.1
     - 672.0 / 766.0 / 849.6
     - -6.9 and 12.2 (0 and 1)
   * - band 0, W = 24 um
     - 660.6 / 701.6 / 731.1
     - 772.4 / 837.6 / 893.9
     - -40.9 and -22.6 (0 and 1)
   * - band 0, W = 48 um
     - 699.1 / 734.2 / 757.6
     - 840.5 / 893.3 / 932.7
     - -60.4 and -46.2 (0 and 1)
   * - bands 0 and 1, W = 24 um
     - 660.8 / - / 731.2
     - 772.9 / - / 894.1
     - -40.8 and -22.6 (1 and 2)
   * - bands 0 to 3, W = 24 um
     - 660.3 / - / 731.0
     - 772.5 / - / 893.9
     - -32.1 and -15.8 (3 and 4)

vctrl still moves band 0, but over 59 to 71 MHz at ss instead of 202 MHz once W reaches 24 um,
and the band no longer meets the next one. Moving the boundary to band 1 or band 3 moves the gap
with it. Only W = 6 um keeps the 25% overlap at ss, with nothing to spare, and it gains 6.9% at
factor 1.0.

The reservoir also sets a ceiling. With band 0 switched and W = 48 um, Mpsw and Mnsw at 1.5 times
gave 792.6 MHz at factor 1.0, W = 96 um with them 805.6 MHz, and the V2I output mirror (Mma) at
1.5 times on top 814.1 and 825.8 MHz (905.0 and 914.4 MHz at factor 0.75). Mpsw and Mnsw at 1.5
times without a reservoir gave 629.5 MHz. Twice the switch width gave no more than 1.5 times.

Reservoir switched by the control level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reservoir is wanted where pm and nm cannot recover between edges, which is the top of the
control range in any band. The V2I therefore gets a detector that compares a copy of its own
current with a fixed share of ibias, and passes the excess to two diodes whose levels (vres and
vresb) drive the switches of every stage:

.. list-table:: Level-switched reservoir, changes to the schematic
   :header-rows: 1

   * - Device
     - Connection (d g s b)
     - Size (um)
     - Note
   * - Mka (V2I)
     - vres a vdd vdd, pfet_01v8_lvt
     - 9.6 / 0.5
     - quarter of Mda
   * - Mkb (V2I)
     - vres ibias vss vss, nfet_01v8
     - 4.5 / 2
     - 2.25 times Mib, 22.5 uA
   * - Mkd (V2I)
     - vres vres vss vss, nfet_01v8
     - 0.42 / 4
     - diode for the excess
   * - Mke (V2I)
     - vresb vres vss vss, nfet_01v8
     - 1.68 / 4
     - four times Mkd
   * - Mkf (V2I)
     - vresb vresb vdd vdd, pfet_01v8
     - 0.42 / 4
     - diode
   * - Mkg (V2I)
     - vresb vss vdd vdd, pfet_01v8
     - 0.42 / 4
     - holds vresb at vdd below the threshold
   * - Mgp (stage)
     - rp vresb pm vdd, pfet_01v8
     - 19.2 / 0.15
     -
   * - Mcp (stage)
     - gate rp, source, drain and body vss, nfet_01v8
     - 48 / 1
     - reservoir on pm
   * - Mgn (stage)
     - rn vres nm vss, nfet_01v8
     - 9.6 / 0.15
     -
   * - Mcn (stage)
     - gate rn, source, drain and body vdd, pfet_01v8
     - 48 / 1
     - reservoir on nm

The V2I and the stage gain the ports vres and vresb (after vbn), and the ring carries them from
the V2I to every stage as it carries vbp and vbn. In a DC sweep of the V2I with the bias block
(schematic), vresb stays at vdd up to 0.9 V, within 0.17 V of it at 1.0 V, and at 0.25 V or less
at 1.1 V at tt, ss and ff, and vres rises from about 0.3 V at 0.9 V to 1.0 V or more at 1.2 V. At
-40 C and 1.71 V the turn-on moves up by 0.1 V (vresb 1.35 V at tt and 1.69 V at ss at 1.1 V,
0.16 V or less at 1.2 V).

Without Mkg, and with Mke the size of Mkd, vresb sat only 0.4 V below vdd at the bottom of the
range (0.58 V at -40 C). The pm switches then conducted a little at the lock point, and the
spacing bench broke (below). Mkg and the wider Mke hold vresb at vdd until the excess exceeds the
pull-up's current.

.. list-table:: Level-switched reservoir, schematic with the load model, locally wired tile
   :header-rows: 1

   * - Variant
     - ss, band 0, 1.2 V, factor 0 / 0.5 / 0.75 / 1.0
     - ff, band 7, 0.5 V, factor 0 / 1.0
     - ss, band 0, 0.5 / 0.85 / 1.2 V
     - tt, band 0, 0.5 / 0.85 / 1.2 V
   * - none
     - 1158.0 / 800.9 / 704.2 / 629.3
     - 464.6 / 318.9
     - 427.7 / 549.9 / 629.3
     - 463.5 / 628.0 / 762.3
   * - W = 48 um, switches 9.6 and 4.8 um, no Mkg
     - 1303.4 / 917.9 / 809.1 / 723.3
     - 472.0 / 321.9
     - 434.7 / 555.5 / 723.3
     - 470.0 / 633.1 / 885.7
   * - W = 48 um, switches 19.2 and 9.6 um, no Mkg
     - 1372.8 / 969.7 / 853.7 / 762.2
     - 480.3 / 325.0
     - 441.9 / 561.1 / 762.2
     - 476.6 / 638.2 / 934.2
   * - as above, with Mkg (the candidate)
     - 1375.6 / 971.7 / 855.4 / 763.5
     - 480.4 / 325.1
     - 441.2 / 559.2 / 763.5
     - 476.6 / 638.0 / 935.8
   * - W = 48 um, switches 38.4 and 19.2 um, no Mkg
     - 1433.1 / 1012.7 / 890.6 / 793.7
     - 497.7 / 331.7
     - 455.6 / 572.4 / 793.7
     - 490.8 / 649.2 / 972.9
   * - W = 96 um, switches 19.2 and 9.6 um, no Mkg
     - - / 972.5 / - / 770.7
     -
     -
     -
   * - W = 48 um, switches 19.2 and 9.6 um, Mkb at 4 um, no Mkg
     - - / - / - / 774.1
     -
     -
     -
   * - W = 48 um, switches 19.2 and 9.6 um, Mpsw and Mnsw at 1.5 times, no Mkg
     - - / 998.6 / - / 793.6
     -
     -
     -
   * - band 0 switch in series with the level switch, W = 48 um, 9.6 and 4.8 um
     - 1276.7 / 897.5 / 791.6 / 708.2
     - 472.1 / 322.0
     - 461.7 / 574.4 / 708.2
     - 498.4 / 653.9 / 868.4

The reservoir's size matters little once W reaches 48 um. The switch width sets the gain, and its
junctions on pm and nm add charge at every level, so they raise the bottom of the range too (3.3%
at ss, band 0, 0.5 V with the 19.2 and 9.6 um switches, and 3.4% in band 7 at ff). The series band
switch adds a second pair of junctions and raised band 0 at 0.5 V by 8% whatever W was (1 um gave
the same 461.7 MHz), so it was dropped.

Every band keeps its starving at the bottom and gains at the top, so the overlap grows. For the
candidate at factor 1.0 the bands overlap by at least 83.4% at ss and 86.3% at tt over bands 0 to
4 (74.3% and 80.1% today). The band's gain rises steeply where the switches turn on. At ss band 0
runs at 601.7, 719.2 and 763.5 MHz at 1.0, 1.1 and 1.2 V (1175 MHz/V between 1.0 and 1.1 V,
against 227 MHz/V from 0.85 to 1.2 V today), and at 779.0 MHz at 1.3 V. At tt band 0 runs at
708.9, 935.8 and 958.8 MHz at 1.0, 1.2 and 1.3 V. With the candidate the load model reaches
880 MHz at ss at a factor of about 0.69 (898.2 and 876.5 MHz at 0.65 and 0.7), against about 0.34
today.

Ring bench and spacing bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring bench (``python -m phasering.benches.ring --corner C``, schematic with the estimated
wires) ran in a scratch checkout of commit 7378b27 whose spice/ held the changed V2I, ring and
stage. The figures before the change are those of the same bench on commit 7378b27 at tt and ff,
and those of commit b63c6ff (Best candidate, above) at ss, whose spice/ is the same.

.. list-table:: Ring bench, schematic, before and with the candidate
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_min (MHz, at most 500)
     - 342.13 and 352.63
     - 300.2 and 310.05
     - 424.01 and 437.58
   * - f_max (MHz, at least 800)
     - 1232.39 and 1534.36
     - 1008.5 and 1233.05
     - 1551.12 and 1980.82
   * - band_overlap (%, at least 25)
     - 68.55 and 79.79
     - 58.33 and 74.04
     - 74.94 and 84.62
   * - token decay near 800 MHz (ns)
     - 1.029 and 1.031
     - 0.870 and 0.894
     - 1.117 and 1.099
   * - token decay near 500 MHz (ns)
     - 1.764 and 1.762
     - 1.534 and 1.558
     - 2.143 and 2.134
   * - smallest phase step of the sweep (T/9)
     - 0.992 and 0.993
     - - and 0.946
     - 0.991 and 0.952
   * - band 0 Kvco between 0.85 and 1.2 V (MHz/V)
     - 566 and 1341
     - - and 880
     - 895 and 2018

The variant without Mkg gave nearly the same ring bench figures (tt: 352.64, 1531.10, 79.69, 1.035
and 1.767; ff: 437.51, 1977.10, 84.01, 1.098 and 2.134), but the spacing bench broke on it:

.. list-table:: Spacing bench at tt, error_ps (ps, at most 12), schematic
   :header-rows: 1

   * - Seed
     - Commit 7378b27
     - Without Mkg
     - Candidate
   * - 1
     - 6.831
     - 7.366
     - 4.893
   * - 2
     - 5.189
     - 10.447
     - 5.256
   * - 3
     - 7.489
     - 13.564
     - 6.757
   * - 4
     - 7.454
     - 11.868
     - 4.595
   * - 5
     - 11.022
     - 9.570
     - 7.853
   * - 6
     - 5.433
     -
     - 7.813
   * - 7
     - 6.667
     -
     - 7.847
   * - 8
     - 5.591
     -
     - 9.671
   * - 9
     - 3.236
     -
     - 5.721
   * - 10
     - 7.779
     -
     - 5.958

The spacing bench (``.venv/bin/python -m phasering.benches.spacing --corner tt --seed K``) locked in
band 2 at 0.836 to 0.864 V with the candidate and at 0.867 to 0.893 V before. Over seeds 1 to 10 the
candidate gives a worst of 9.67 ps and a mean of 6.64 ps, against 11.02 and 6.67 ps before, so
single seeds move but the spread as a whole does not. Without Mkg the mean of seeds 1 to 5 was 10.56
ps, against 7.60 ps before. Seed 5 gives the 11.02 ps that the 20-sample run reports as its worst
(results notes, Project rows). A partly open switch adds its own threshold mismatch to each stage's
delay, so the switches must be fully open or fully closed at every lock point.

vbp at -40 C, 1.71 V, band 0, 1.2 V (a DC sweep of the V2I with the bias block, schematic) is
0.15 V at tt and ss process before and after, because the detector takes its current from a copy
of Mda and loads neither vbp nor vbn.

What the candidate would break
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The ring does not reach 880 MHz at ss on the present tile: 763.5 MHz at factor 1.0, which the
  calibration puts near 745 MHz on the extracted ring.
- The threshold follows ibias, not vctrl. The switches turn on between 1.0 and 1.1 V at the three
  corners (0.1 V later at -40 C), and on the extracted ring the lock points at tt and ss lie in
  band 0 near the top, where the gain is up to five times today's. The loop model and the
  crossover row would have to be rerun there. A threshold taken from a reference voltage
  (as the charge pump's vhi) would track vctrl instead of the current.
- Between 1.0 and 1.1 V the switches are partly open, so a lock point there would carry the
  switches' mismatch into the spacing, as the variant without Mkg did at 0.86 V.
- vres and vresb are high-impedance nodes loaded by nine switch gates, and they settle far more
  slowly than vbp and vbn (about 3 ns). In a transient of the V2I with the bias block and nine
  pairs of switch gates (schematic), a vctrl step from 0.85 to 1.2 V brought vres within 10% of
  its final level in 14 to 26 ns and vresb in 31 to 61 ns at ff, tt and ss. After the step back,
  vresb took 65 ns at ff and 83 ns at tt, and at ss it had risen only to 1.25 V after 100 ns. That
  lag sits inside the loop where a lock point lies near the threshold.
- The open switches' junctions raise f_min by 3% (ring bench at ff, 437.58 against 424.01 MHz).
- Each stage gains about 100 um2 of gate and two switches, and the ring two more lines along the
  stages, so the tile and its phase wiring grow. The load model does not include that wiring.

The drift bench at ss (``python -m phasering.benches.drift --corner ss``, schematic) gives
-6.80% with the candidate against -11.98% on commit b63c6ff, so the row stays missed. The model and
loop benches, the other corners of the spacing bench and the extraction of a drawn reservoir were
not run.

Outcome
-------

Within the rules that the stage already carries (no smaller area for Mrp, Mdp2, Mdp3 and the
driver, a starving pfet below W/L 70, the f_min and token rows at ff and the loop's crossover at
tt), sizing gains at most a few percent at the top of the range at ss. A reservoir on pm and nm
switched by the band bits keeps band 7 starved but breaks the overlap of the band that holds it.
Switched by the control level, it keeps the ring bench rows at tt, ss and ff and the spacing row
on five seeds at tt, and it gains 21% at ss at factor 1.0, which is still short of 880 MHz. With it
the ring reaches 880 MHz at ss with about 0.69 of the locally wired tile's wiring, against about
0.34 without it, so the layout must still bring the wiring down, though by less. The candidate's
gain near the lock points on the extracted ring and its threshold are the open points of that
change.
