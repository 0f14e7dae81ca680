Stage: speed at the top of the control range at ss
==================================================

The drawn ring runs at 555.6 MHz at ss in band 0 at vctrl 1.2 V against the 880 MHz that the
wiring budget asks for (layout notes, Wiring budget). We searched for a stage and V2I sizing that
reaches 880 MHz there with a layout-like wiring load while every schematic row stays met. None
was found, and spice/ is unchanged.

Load model
----------

``layout/stage_load.py`` adds every capacitor of the stage tile extracted alone, scaled by a
factor, to the schematic stage (or a changed copy of it), and runs nine such stages with the
schematic V2I, bias and phase buffers through the ring-alone probe. Where the factor is not 0,
each phase node also carries 5 fF of channel. The tile was drawn by ``make draw`` on commit
b63c6ff and extracted with ``signoff extract`` on a scratch configuration that holds the stage
alone.

.. list-table:: Calibration at ss, band 0, 1.2 V, present sizes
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
925.2, 854.1 and 793.8 MHz at factors 0.2, 0.3 and 0.4, so 880 MHz needs about 0.26 of the present
wiring.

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

Outcome
-------

Within the rules that the stage already carries (no smaller area for Mrp, Mdp2, Mdp3 and the
driver, a starving pfet below W/L 70, the f_min and token rows at ff and the loop's crossover at
tt), sizing gains at most a few percent at the top of the range at ss. The ring reaches 880 MHz
there only with about a quarter of the present tile's wiring, so the layout must bring the wiring
down that far. A faster stage would need charge on pm and nm that is present at the top of the
range and absent at its bottom, or a V2I whose current rises only above the lock points, and both
are circuit changes that have not been tried.
