Stage: wide starving pfet pairs the rising tokens at low current
===============================================================

The ring was redesigned for speed, bias settling and matching together (ring token notes,
Redesign). The first candidates used a standard-threshold starving pfet of W/L 80 to 160 (40 um
and 80 um at 0.5 um), so that vbp stays above 0.5 V at the top of band 0 at ss. On the spacing
deck they met the spacing row with margin (20 seeds at tt, worst 8.9 ps), but at ff below about
800 MHz the two rising tokens of a phase settled unevenly. In band 4 at vctrl 0.5 V (about
480 MHz) the phase steps alternated 84 and 375 ps instead of 139 ps and stayed there from 30 ns
to the end of an 80 ns run, and band 0 at 0.5 V (about 800 MHz) ended at 0.58 T/9.

The token-offset mode that the Charlie effect damps had become unstable at low current. Runs that
changed one thing at a time, each read as the smallest phase step of the last cycles of a 40 ns
run at ff, band 4, vctrl 0.5 V:

.. list-table::
   :header-rows: 1

   * - Change against the first cut
     - Smallest step (T/9)
   * - none (first cut)
     - 0.95
   * - V2I diodes at 1/4 of the stage device
     - 0.93
   * - standard pfet 40 um by 0.5 um and nfet 18 um at 1/17
     - 1.00 (at a faster operating point)
   * - both of the above
     - 0.19
   * - standard pfet 40 um by 0.5 um alone, V2I at 1/4
     - 0.27
   * - nfet 18 um alone, V2I at 1/4
     - 0.94
   * - the full candidate with 20 pF on vbp and vbn
     - 0.25
   * - the full candidate with the V2I diodes at 1/8
     - 0.47
   * - the full candidate without the keeper
     - 0.45
   * - the full candidate with an lvt pfet 30 um by 0.5 um
     - 0.97

A stiff or a slow bias line does not help, so the coupling is not through vbp or vbn, and the
keeper is not the cause. What sets it is the pfet's W/L: at fixed current a wide pfet runs at a
small overdrive, and below about W/L 70 the mode is stable at every point tried. Removing the
junctions of the starving devices moved it from 0.25 to 0.53, so the charge at the starving
node takes part.

The standard pfet was kept, for its matching, at 33.6 um by 0.5 um (W/L 67). Its vbp falls to
0.28 V at the top of band 0 at ss, which costs speed there. The lost speed was taken back by
scaling the rest of the stage and the band load 2.4 times (ring current and power), by smaller
switches and a smaller buffer P1. With this stage every point tried (ff bands 0, 2, 4, 5, 6, 7 at
0.5 to 0.6 V, tt band 5 at 0.5 V and band 1 at 0.8 V, ss band 7 at 0.5 V) ended at 1.00 T/9, and the
ring bench's sweep shows nine distinct phases at every point with a smallest step of 0.993 T/9.

The ring bench's check of nine distinct phases (smallest step at least 0.5 T/9) would not have
caught the paired mode, which keeps nine distinct phases at 0.6 to 0.75 T/9, and its token kick
ran only near 800 MHz at the corner's own band. The ring bench now kicks a token near 500 MHz as
well, and the project row token_decay_low holds that decay to 100 ns like the row at 800 MHz. A
ring that pairs its tokens there gives no decay to fit and fails the row.

Runs: scratch variants of the stage and V2I netlists in the ring's sweep deck with all nine phases
written, 40 ns from reset (80 ns for the settled patterns), read with the token cycle steps of the
spacing bench; the spacing bench by hand, seeds 1 to 20 at tt, on the W/L 160 candidate. All on
the schematic with estimated wire loads.
