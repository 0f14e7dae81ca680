Results
=======

All figures below come from one whole run of ``signoff run signoff/pll.toml`` on the schematic
with estimated wire loads (spice/wires.spice), at the three corners of the locked limits: tt
(1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, low).
Nothing is extracted and no figure comes from a model. The run ended SIGNOFF OPEN, with every
failure on the pending list.

Frequency plan
--------------

Bench ring sweeps every band at vctrl 0.5, 0.6, 0.85, 1.1 and 1.2 V, with the bias block feeding
the V2I and each phase loaded by its buffer, the phase bus wire and a copy of the divider's clock
input.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - slowest band at 0.5 V (MHz)
     - 310.9
     - 271.4
     - 386.8
     - at most 500
   * - fastest band at 1.2 V (MHz)
     - 1143.4
     - 918.3
     - 1411.3
     - at least 800
   * - smallest overlap of adjacent bands (% of the larger span)
     - 79.1
     - 75.0
     - 83.1
     - at least 25
   * - smallest band span, f(1.2 V) / f(0.5 V)
     - 1.91
     - 1.69
     - 2.03
     - 1.5 planned
   * - largest step between adjacent bands at 0.85 V
     - 1.128
     - 1.132
     - 1.110
     - 1.25 planned

The plan's targets of 1000 MHz for band 0 at ss and 430 MHz for band 7 at ff are missed (918 and
387 MHz). Both leave the rows met with margin on the schematic, but they were meant as the margin
for layout, so the band plan must be re-centred once the ring is drawn.

Kvco in MHz/V at the midpoints of the sweep intervals (0.55, 0.725, 0.975 and 1.15 V), with
Kvco/f in 1/V in parentheses, from the same run:

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 0
     - 492 (0.79), 865 (1.15), 842 (0.87), 701 (0.63)
     - 424 (0.75), 617 (0.93), 546 (0.68), 428 (0.48)
     - 550 (0.76), 1137 (1.27), 1120 (0.95), 966 (0.71)
   * - 3
     - 372 (0.84), 662 (1.22), 682 (0.96), 597 (0.72)
     - 327 (0.84), 481 (1.03), 455 (0.78), 372 (0.56)
     - 416 (0.78), 896 (1.34), 942 (1.05), 839 (0.79)
   * - 7
     - 272 (0.84), 504 (1.26), 536 (1.01), 483 (0.78)
     - 237 (0.84), 359 (1.06), 356 (0.83), 305 (0.62)
     - 316 (0.78), 700 (1.38), 760 (1.10), 696 (0.85)

Kvco/f changes by 1.6:1 to 1.9:1 across a band, more than the 1.5:1 that the loop's margin
allocation assumes. The phase margin row needs the loop model, which is not built, so this stands
in signoff/pending until the model shows the margin.

Closed loop
-----------

Bench loop is the settling run: the ring and divider are phase-domain stand-ins fitted from the
transistor ring of the same run (a cubic over vctrl 0.4 to 1.3 V at the preset band), and the
detector, pump, filter and bias are transistors. The loop starts with vctrl preset to vmid and fb
500 ps behind the reference, and runs 250 reference cycles (the configuration now runs 300).
Bench inlock runs the whole transistor deck, four lanes enabled with 50 fF each, started at the
vctrl that gives 800 MHz, for ten reference cycles with the reference 300 ps ahead of fb and
then 300 ps behind it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - preset band (nearest at vmid)
     - 1
     - 0
     - 3
     -
   * - ring at vmid in that band (MHz)
     - 758.9
     - 741.4
     - 771.1
     -
   * - cycles held in lock, settling run
     - 108
     - 37
     - 153
     - at least 20
   * - static phase error at the end (ps, fb late positive)
     - -33.0
     - -9.4
     - -22.1
     -
   * - divided-clock count errors, whole deck
     - 0
     - 0
     - 0
     - 0
   * - wrong corrections, whole deck
     - 0
     - 0
     - 0
     - 0
   * - C1 change in three cycles, +300 / -300 ps (mV)
     - +0.241 / -0.294
     - +0.134 / -0.211
     - +0.410 / -0.388
     -
   * - supply power, whole deck in lock at 800 MHz (mW)
     - 5.93
     - 5.32
     - 6.84
     - at most 12 at tt

At ss the preset band runs 7% slow at vmid, the phase error grows to 4.5 ns before the pump
pulls the frequency in, and lock is reached after about 210 cycles. That is why the settling run
was lengthened to 300 cycles. In the whole deck the ring ran 796 to 802 MHz against the 800 MHz
aimed at, because the lock point is found on a smaller deck of ring, buffers and divider.

Project rows
------------

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - tt
     - ss
     - ff
     - Limit
   * - lockwin with the reference 5 ns ahead (lockwin)
     - 0
     - 0
     - 0
     - 0
   * - lockwin with the reference 5 ns behind (lockwin)
     - 0
     - 0
     - 0
     - 0
   * - lockwin aligned (lockwin)
     - 1
     - 1
     - 1
     - 1
   * - vctrl error preset to vlo (preset, mV)
     - 2.13
     - 3.74
     - 1.55
     - at most 10
   * - vctrl error preset to vhi (preset, mV)
     - 2.79
     - 4.52
     - 2.02
     - at most 10
   * - bad moves of 18 (selector)
     - 0
     - 0
     - 0
     - 0
   * - start phase after rst (selector)
     - 0
     - 0
     - 0
     - 0
   * - lane pulses while parked (selector)
     - 0
     - 0
     - 0
     - 0
   * - shortest lane high or low time (selector, T)
     - 0.390
     - 0.381
     - 0.403
     - at least 0.35
   * - band drift margin (drift, %)
     - 13.6
     - 14.1
     - 8.5
     - at least 0

The selector bench drives the nine phases from pulse sources through the real buffers, so its
lane figure stands in for the lanes bench, which is not built. The reset pulse of the detector
driving the pump is 233 ps at tt (bench lockwin).

Run time
--------

The whole run took 27 minutes 45 seconds on eight cores, with one other simulation running. The
longest benches were inlock (16 to 18.5 minutes a corner), loop (about 11), ring and drift (about
10) and lockwin (about 7).
