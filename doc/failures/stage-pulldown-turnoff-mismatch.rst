Stage: late pull-down turn-off under mismatch
=============================================

The first 20-sample run of the spacing bench at tt gave a worst error of 29.4 ps over the 14
samples that fitted and up to 34.3 ps from the last cycles of the other six, against the
specification's 12 ps (attempt 0 in the ring token notes).

To find the devices behind it, the bench was run with mismatch on one group of devices at a
time, six seeds each. A scratch copy of the kit's model files held the mismatch switch at 0 in
the four transistor models and the MIM, and added copies of them with the switch left on, which
the chosen instances of a scratch netlist then used. The figure is the rms of the nine settled
step deviations of the buffered phases (q) and of the stage outputs (p), from the mean of the
last four cycles of each parity. With every device mismatched it was 12.4 ps on q over the 20
seeds.

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - rms on q (ps)
     - rms on p (ps)
   * - Mdn1 to Mdn4 (xn pull-down)
     - 9.33
     - 8.55
   * - Mpst (pull-up starving device)
     - 6.96
     - 5.62
   * - Buffer input pair N1, P1
     - 5.14
     - 0.55
   * - Mrp, Mrn (reverse input)
     - 3.00
     - 2.75
   * - Mnst (pull-down starving device)
     - 2.75
     - 2.56
   * - Buffer output pair N2, P2
     - 2.30
     - 0.02
   * - Mdp1 to Mdp4 (xn pull-up)
     - 1.17
     - 1.16
   * - Switches, keeper and band load
     - 0.76 to 0.78
     - 0.70 to 0.76
   * - Mun and Mup (xp gate)
     - 0.57
     - 0.51

The pull-down enable dominates. Mdn1 and Mdn2 were 0.5 um by 0.15 um standard nfets. The kit
multiplies the threshold mismatch of its standard nfet by a factor that grows at small width and
length, 3.6 at this size, so each had a threshold sigma of about 44 mV. Without mismatch at tt
(band 1, vctrl 0.9 V), xn fell 33 ps after xp. The pull-up switch was then already on while the
pull-down switch still conducted, so the rising edge of c waited for the weak xn fall, and the
threshold of Mdn1 or Mdn2 set the stage delay on an input ramp of about 4 V/ns.

Mdn1 and Mdn2 are now 0.5 um by 0.15 um lvt nfets. The lvt model carries no size factor, so the
sigma is 20 mV, and the lower threshold brings the xn fall to 8 ps after xp. The gate load on f
and rb is unchanged and the ring is about 1.5% faster. Two other sizes were tried and dropped:

- 2 um by 0.15 um standard nfets brought xn down 42 ps before xp, but they fight the xn pull-up
  on the falling f ramp, and the ring ran 9% slower (1359 ps against 1251 ps).
- 1 um by 0.3 um standard nfets (about 11 mV) left xn 16 ps late and the ring 5% slower.
- 1 um by 0.3 um lvt nfets (10 mV) gave the same spread as the 0.5 um lvt devices over six seeds
  (7.8 ps rms on q for both) at four times the gate load on f and rb.

Over 20 seeds the worst error fell to 24.4 ps and the mean to 14.9 ps, still over the
specification's 12 ps (see the ring token notes and the note on the spacing mismatch budget).

Runs: ``.venv/bin/python -m phasering.benches.spacing --corner tt --seed N`` for seeds 1 to 20
and, for the group runs, seeds 1 to 6 on scratch copies of the netlist and the kit's model
files; a 20 ns deck of the spacing bench at tt, band 1, vctrl 0.9 V without mismatch for the
internal edges. All on the schematic with estimated wire loads.
