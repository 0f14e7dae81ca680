Jitter: a smaller fixed share in the V2I
========================================

The V2I and bias take 15.07 and 10.86 ps of the jitter at ss (N = 5 and 6) and 12.16 ps at ff
(N = 8) against a 3 ps budget (note on the V2I and bias noise over budget). A .noise run of the
V2I and bias at ss, vctrl 0.891 V, shows where it comes from. Referred to vbp, the larger of the
two starving references, the shares in power at 1 MHz are Mib 26.1 %, Mdn 10.6 %, Mcn 10.4 %, Mfix
8.9 %, Mda 6.9 %, Mdp 1.9 %, Mma 1.8 % and Min 1.2 %, and the bias block's devices 32.3 %. The
control share is quiet. Almost all of the noise is the fixed share's reference, Mib and Mfix
copied into node a, plus the starving diodes.

A wider Min at the same Kvco/f does not help by itself. The phase noise follows the noise
current into node a over the current in node a, and Kvco/f is the control share's Gm over that
current, so at a fixed Kvco/f a larger Gm comes with a larger current and the fixed share's
noise grows with it. Longer mirror devices (Mda and Mma at 0.75 or 1 um) lowered the starving
current by 7 to 9 % at the same vctrl and raised the fractional noise. A starving diode of the
stage's own size with twice the current (Mdn, Mcn, Mdp and Mma doubled) takes 7 % off the
fractional noise at 1 MHz for about 0.5 mA more at ss, where the extracted deck already takes
13.98 mW at ff against the 12 mW power row, and the drawn V2I is then wider than a tile.

Attempt
-------

We moved current from the fixed share to the control share: Min from 3.84 to 7.68 um (l = 1),
Mfix from 5.76 to 4 um (2x Mib, about 20 uA rather than 29 uA), R and the mirrors unchanged.
Both devices sit in the V2I's n row, which still fits the tile (the drawn ring is 218.02 x
139.74 um as before, and LVS matches). The fixed share's reference noise falls with the square
of its current, and the control share that replaces it adds little.

The price is Kvco/f, which rises at every vctrl and most at the bottom of the control range,
where the fixed share had held the current up. The starving current at 0.5 V falls by about a
fifth, and at 1.2 V it rises by 5 to 8 %.

.. list-table:: V2I and bias alone (.noise, schematic, the starving devices of nine stages as load)
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - vbp noise at 1 MHz, ss, 0.891 V (nV/sqrt(Hz))
     - 44.8
     - 35.0
   * - vbp noise at 100 kHz, ss, 0.891 V (nV/sqrt(Hz))
     - 82.8
     - 68.3
   * - noise referred to vctrl at 1 MHz, ss, 0.891 V (nV/sqrt(Hz))
     - 132.3
     - 87.5
   * - d ln(Istarve)/d vctrl, ss, 0.891 V (1/V)
     - 1.342
     - 1.658
   * - fractional starving-current noise at 1 MHz, ss, 0.891 / 1.108 V (1e-9/sqrt(Hz))
     - 177.6 / 140.1
     - 145.1 / 113.4
   * - fractional starving-current noise at 1 MHz, ff, 0.9 V (1e-9/sqrt(Hz))
     - 154.5
     - 128.4
   * - starving current at 0.5 / 1.2 V, ss (uA)
     - 326.3 / 799.5
     - 257.0 / 865.7
   * - starving current at 0.5 / 1.2 V, ff (uA)
     - 454.2 / 1185.1
     - 335.4 / 1249.4

After the change the shares at vbp, 1 MHz, are Mib 18.0 %, Mdn 16.4 %, Mcn 16.2 %, Mda 10.7 %,
Mfix 8.9 %, Mdp 3.1 %, Mma 2.7 % and the bias block 22.3 %. At 100 kHz the two nfet diodes lead
with 25.6 and 23.5 %, so their flicker noise is the next limit in this branch of the design.

Results
-------

The estimate by hand on the extracted ring moves as below. The lock points move with the new
tuning curve (N = 5 from 0.891 to 0.881 V in band 1, N = 6 from 1.108 to 1.057 V in band 0), and
the higher Kvco raises the crossover, so the pump and the filter resistor take a little more.

.. list-table:: Jitter estimate (ps rms over 10 kHz to 50 MHz)
   :header-rows: 1

   * - Figure
     - ss, N = 5, before / after
     - ss, N = 6, before / after
     - ff, N = 8, before / after
   * - crossover (MHz, model)
     - 1.42 / 1.74
     - 0.76 / 0.91
     - 1.96 / 2.32
   * - ring (stage devices)
     - 3.38 / 3.07
     - 2.94 / 2.64
     - 2.52 / 2.11
   * - V2I and bias
     - 15.07 / 11.03
     - 10.86 / 8.21
     - 12.16 / 9.07
   * - pump
     - 1.06 / 1.17
     - 0.82 / 0.89
     - 0.83 / 0.89
   * - filter resistor
     - 1.45 / 1.62
     - 1.02 / 1.12
     - 1.11 / 1.23
   * - total
     - 15.55 / 11.62
     - 11.33 / 8.75
     - 12.50 / 9.44

At ff, N = 8 locks at 0.942 V in band 0 (0.947 V before). The V2I and bias still take about four
times their 3 ps budget at N = 5, so the row stays missed at ss on this change alone, while the
totals at ss, N = 6 and at ff, N = 8 fall below 10 ps. The split is the smaller half of the
cure. It stacks with a quieter reference for the fixed share, since what is left of the fixed
share's noise is still Mib and the bias block.

The other benches at ff and ss, extracted ring:

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - phase_margin, ff (deg, at least 50)
     - 56.70
     - 57.98
   * - crossover at N = 8, ff (MHz)
     - 1.960
     - 2.319
   * - cold_lock, ff (us, at most 8)
     - 5.795
     - 5.855
   * - lor_flag, ff (reference periods, at most 16)
     - 11.93
     - 12.38
   * - lor_runts / lor_parked, ff
     - 0 / 4
     - 0 / 4
   * - relock, ff (us, at most 5)
     - 1.379
     - 1.377
   * - f_min, ss (MHz, at most 500)
     - 220.29
     - 187.18
   * - f_max, ss (MHz, at least 800)
     - 614.69
     - 625.30
   * - band_overlap, ss (%, at least 25)
     - 75.68
     - 81.78
   * - token_decay_low, ss (ns)
     - 1.627
     - 1.622
   * - f_min, ff (MHz)
     - 314.27
     - 241.00
   * - f_max, ff (MHz)
     - 934.16
     - 952.67
   * - band_overlap, ff (%)
     - 84.02
     - 87.69
   * - token_decay, ff (ns)
     - 1.117
     - not measured

At ff the ring bench stopped after its frequency rows, at the token kick near 800 MHz: ngspice
wrote the last time point of the kick run twice (its stop time, 30.4102 ns, is not a whole number
of 4 ps steps), and the wave reader refused the table ("time does not increase"). This is the bench, not the ring, and it was not fixed or rerun here, so token_decay at
ff is open with this change.

Kvco at the 800 MHz lock point at ff rises from 667 to 798 MHz/V, and the largest Kvco/f over
the ff lock points from 1.27 to 1.73 per V (N = 5, band 2), where the crossover is 3.89 MHz
against 2.90 before. The phase margin improves because the loop was set below its optimum. The
bias still settles in 571 ns and the preset in 28.6 ns (28.5 before). The bandwidth row is held
at tt, where it can't be measured on the extracted ring today, and its upper limit is 2.4 MHz.
At ff the crossover at N = 8 is now 2.319 MHz, so the loop's bandwidth at tt must be checked
before this change is merged.

The slowest bands at the bottom of the control range now run near 190 MHz at ss, where a 16 ns
run holds only two rising edges after the start. The ring and model benches failed there ("2
rising crossings, need 3 for 2 periods"), so both now run the points at 0.5 V for 24 ns. This adds
half again to the eight points at 0.5 V in each sweep, about a sixth more simulated time in the
ring bench's sweep and a tenth more in the model bench's.

Runs
----

Before: make jitter at commit 0deea11 (jitter notes) and the clean-clone CI runs of commits
8234c13 and 5bf283f. After, with the benches on the extracted ring and the .noise runs on the
schematic V2I and bias:

- the .noise figures from the V2I and bias noise deck of the jitter code (``v2i_noise_deck``),
  with a dc sweep of vctrl and one stage's starving pair added, and per-device shares from
  ``print all`` of a single-frequency run, at commits e6cda30 and 72e35b3;
- ``signoff sim signoff/pll.toml model --corner ff`` at commit 72e35b3;
- ``make jitter CORNER=ss N="5 6"``, ``make jitter CORNER=ff N=8`` and ``signoff sim
  signoff/pll.toml ring --corner ss`` and ``--corner ff`` at commit 1082859.

Not rerun: the drift bench (drift_margin is -29.19 % at ss today, and the smaller fixed share,
which is flat over temperature, will move it), and the loop, inlock, lanes, spacing and spur
benches at ff.

Outcome
-------

The change was not kept, and spice/ holds the V2I with Mib in two fingers (note on the V2I and
bias noise over budget) without this split. It leaves the row missed at ss, N = 5 (11.62 ps), it
was made on the V2I before the two-finger Mib, and its ring bench at ff stopped at the token kick
(the kick run's stop time is not a whole number of its 4 ps steps, and ngspice wrote its last
point twice), so token_decay at ff was not measured with it. The bandwidth at tt and the drift
rows would move as well. Both changes lower the fixed share's noise, and they stack: Mfix at 4 um
against the two-finger Mib would give about 20 uA at a ratio of 1.0. That combination, checked
against bandwidth, drift and token decay, is the next candidate.
