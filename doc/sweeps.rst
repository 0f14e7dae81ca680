Sweeps
======

``make sweeps`` runs the loop over everything the specification allows it to meet: N = 5 to 8,
every band that holds N x 100 MHz inside the 0.5 to 1.2 V control range, at tt, ss, ff and the
four crossings (ss_cold, ff_hot, ss_rc_low and ff_rc_high). Two parts make up the sweep.

- Model part, at every corner. The model bench measures every block at the corner and fits the
  loop model (bands, pump, filter, detector, preset, bias and the ring step). From that fit the
  sweep takes the phase margin and crossover at the lock point and at both band ends for every N
  and band. It then runs cold start and loss of reference with relock through the control
  logic's runner, one N at a time, with the model as the plant.
- Transistor part, at the crossings. The loop bench's settling run runs for each N that a band
  holds there, from the preset band and vctrl with a 500 ps phase error. Bias, detector, pump and
  filter are transistors, and the ring and divider are stand-ins fitted from transistor runs of
  the extracted ring in the same bench. Each run takes about 10 to 14 minutes.

Every point is judged against the locked rows that hold every corner: phase margin at least 50
degrees, cold start at most 8 us, loss of reference flagged within 16 reference periods with all
four lanes parked and no runt, relock within 5 us, at least 20 cycles held in lock and the model
within 20% of the settling run. The crossover row (1.6 to 2.4 MHz) is held at tt at N = 8 only,
so the sweep prints the crossover and does not judge it. The crossings are for runs by hand, and
signoff never runs them.

What failed
-----------

Failures come first, each with its reason. The tables below hold every point.

- No band holds N x 100 MHz inside the control range for N = 8 at tt, N = 7 and 8 at ss and
  N = 7 and 8 at ss_rc_low. Band 0 reaches 745.6, 614.7 and 640.4 MHz at 1.2 V there, so these N
  have no margin, no cold start or relock and no settling run. At tt and ss this is the known
  shortfall of the extracted ring (row f_max).
- The phase margin falls below 50 degrees at the top of the control range at the two hot
  crossings with 1.71 V and low passives. At ff_hot this happens for 8 of the 10 band points of
  N = 6 to 8, lowest 44.4 degrees at 1.2 V in band 0 for N = 8. At ss_rc_low all 7 band points of N = 5 and 6 miss,
  lowest 43.8 degrees at 1.2 V in band 1 for N = 6, and that band's lock point (1.151 V) has
  47.7 degrees. The ring's gain folds over near 1.2 V when hot with low supply, and the crossover
  falls onto the filter zero, which the low passives of these two crossings put near 455 kHz
  (failure note, Phase margin at the top of the control range, hot with low supply).
- ss_cold has no loop model. The model bench's 16 ns band runs hold two rising edges of band 7
  at 0.5 V (about 156 MHz), and it stopped on "2 rising crossings, need 3 for 2 periods". The
  loop bench at N = 5, the only N that band 0 reaches there (567.1 MHz at 1.2 V), stopped on its
  20 ns band runs at vmid, where bands 6 and 7 run at 262 and 247 MHz (failure note, Bench runs
  at the crossings).
- The settling run at ff_rc_high for N = 7 held 10 cycles in lock against 20. The loop does lock,
  at 2.50 us in the run and 2.53 us in the model, but the bench steps the reference at cycle 260
  (2.6 us). Band 0 runs at 622.7 MHz at vmid against 700 MHz, 11% slow, and the end-band recount
  keeps the vmid preset, so the phase error runs past half a reference period within five cycles
  before vctrl pulls the ring up. The cold start through the control logic on the model for
  the same corner and N, band search included, takes 6.82 us and meets its row (failure note, Bench runs at the crossings).

Two passing points lie near their limits. The settling run at ff_hot for N = 8 locks in band 0 at
1.109 V, in the folded part of the range, and ends at -35.4 ps with the model 10.5% from the run.
The cold start at ff_hot for N = 8 takes 6.95 us against 8 us.

What was not run
----------------

- The cold start and relock at every N that no band holds, and every margin, cold start and
  relock at ss_cold, which has no fit.
- The settling run at ss_cold for N = 6 to 8 and at ss_rc_low for N = 7 and 8, where band 0
  does not reach N x 100 MHz at 1.2 V. Every other N at the crossings ran, since the time budget
  stopped no point.
- The settling run at tt, ss and ff, which the sweep leaves to CI (the loop bench at N = 8 holds
  133 cycles at ff, and tt and ss have no band for 800 MHz).
- The whole transistor deck (make loop) at the crossings, which takes hours a run at chgtol
  1e-16, and the inlock bench.
- Jitter at the band ends (pending row jitter-sweeps).

Run
---

``taskset -c 2,3 make sweeps OPTIONS="--minutes 95"`` at commit b4bfca8, on the drawn ring's
extraction that ``make extract`` wrote at that commit (locally wired tile), with the other blocks
as schematics. It ran two points at a time on two cores of the shared machine and took 101.5
minutes for 23 points (126 results: 23 failed, 10 not run). A model part took 9.0 to 13.6
minutes a corner with its cold start and relock runs, and a settling run took 9.9 to 13.4
minutes. The first run at commit 948e47d was stopped after 25 minutes, when the model bench's
step at N = 6 at ss_rc_low failed on its divider ratio (failure note, Bench runs at the
crossings). Its figures at ff_hot, where nothing changed, equal those below.

At ff the sweep gives the CI figures of the model bench (clean-clone run of commit 5bf283f):
smallest margin 56.70 degrees, crossover 1.960 MHz at N = 8, cold start 5.795 us and relock
1.379 us. At tt and ss the step runs at N = 7 and 6, so the model there differs from any CI run.

Tables
------

The tables below were written by ``python -m phasering.sweeps --tables`` from the results of
``python -m phasering.sweeps --minutes 95`` at commit b4bfca8 on the drawn ring, extracted.

Failures
~~~~~~~~

======  ==========  ==  ====  ===========================================================================================================================================================================
Part    Corner      N   Band  Reason
======  ==========  ==  ====  ===========================================================================================================================================================================
fit     ss_cold     --  --    step at N = 5: model bench failed: 2 rising crossings, need 3 for 2 periods
margin  tt          8   --    no band holds 800 MHz inside 0.5 to 1.2 V: the fastest band 0 reaches 745.6 MHz at 1.2 V
margin  ss          7   --    no band holds 700 MHz inside 0.5 to 1.2 V: the fastest band 0 reaches 614.7 MHz at 1.2 V
margin  ss          8   --    no band holds 800 MHz inside 0.5 to 1.2 V: the fastest band 0 reaches 614.7 MHz at 1.2 V
margin  ff_hot      6   0     at the high end: phase_margin_deg 49.32 below 50
margin  ff_hot      6   1     at the high end: phase_margin_deg 49.4 below 50
margin  ff_hot      6   2     at the high end: phase_margin_deg 49.91 below 50
margin  ff_hot      6   5     at the high end: phase_margin_deg 49.94 below 50
margin  ff_hot      7   0     at the high end: phase_margin_deg 46.68 below 50
margin  ff_hot      7   1     at the high end: phase_margin_deg 46.76 below 50
margin  ff_hot      7   2     at the high end: phase_margin_deg 47.28 below 50
margin  ff_hot      8   0     at the high end: phase_margin_deg 44.39 below 50
margin  ss_rc_low   5   0     at the high end: phase_margin_deg 47.23 below 50
margin  ss_rc_low   5   1     at the high end: phase_margin_deg 46.87 below 50
margin  ss_rc_low   5   2     at the high end: phase_margin_deg 46.51 below 50
margin  ss_rc_low   5   3     at the high end: phase_margin_deg 46.82 below 50
margin  ss_rc_low   5   4     at the high end: phase_margin_deg 46.12 below 50
margin  ss_rc_low   6   0     at the high end: phase_margin_deg 44.11 below 50
margin  ss_rc_low   6   1     at the high end: phase_margin_deg 43.75 below 50
margin  ss_rc_low   7   --    no band holds 700 MHz inside 0.5 to 1.2 V: the fastest band 0 reaches 640.4 MHz at 1.2 V
margin  ss_rc_low   8   --    no band holds 800 MHz inside 0.5 to 1.2 V: the fastest band 0 reaches 640.4 MHz at 1.2 V
loop    ss_cold     5   --    loop bench: loop bench failed: 4 rising crossings, need 5 for 4 periods (no band, lock_cycles, final_error_ps, final_vctrl_v, initial_error_ps, pullin_run_lock_us printed)
loop    ff_rc_high  7   0     lock_cycles 10 below 20
======  ==========  ==  ====  ===========================================================================================================================================================================

Not run
~~~~~~~

=====  =========  =  ====  ====================================================
Part   Corner     N  Band  Reason
=====  =========  =  ====  ====================================================
logic  tt         8  --    no band holds 800 MHz
logic  ss         7  --    no band holds 700 MHz
logic  ss         8  --    no band holds 800 MHz
logic  ss_rc_low  7  --    no band holds 700 MHz
logic  ss_rc_low  8  --    no band holds 800 MHz
loop   ss_cold    6  --    no band holds 600 MHz by band 0 at 1.2 V (567.1 MHz)
loop   ss_cold    7  --    no band holds 700 MHz by band 0 at 1.2 V (567.1 MHz)
loop   ss_cold    8  --    no band holds 800 MHz by band 0 at 1.2 V (567.1 MHz)
loop   ss_rc_low  7  --    no band holds 700 MHz by the model fit
loop   ss_rc_low  8  --    no band holds 800 MHz by the model fit
=====  =========  =  ====  ====================================================

Model fits
~~~~~~~~~~

==========  ======  =====================  =====================  =========================  =============  ======
Corner      Step N  Band 0 at 1.2 V (MHz)  Band 7 at 0.5 V (MHz)  Crossover at step N (MHz)  Ring lag (ns)  Status
==========  ======  =====================  =====================  =========================  =============  ======
tt          7       745.6                  250.0                  1.222                      2.574          pass
ss          6       614.7                  220.1                  0.762                      3.406          pass
ff          8       934.2                  314.3                  1.960                      1.990          pass
ss_cold     --      567.1                  --                     --                         --             fail
ff_hot      8       811.0                  366.7                  0.628                      2.993          pass
ss_rc_low   6       640.4                  305.8                  0.938                      3.419          pass
ff_rc_high  8       853.4                  217.3                  1.573                      2.017          pass
==========  ======  =====================  =====================  =========================  =============  ======

Margins
~~~~~~~

==========  =  ====  =========  =======  ========  ========  =============  ========  ========  ======
Corner      N  Band  vlock (V)  PM lock  PM 0.5 V  PM 1.2 V  fc lock (MHz)  fc 0.5 V  fc 1.2 V  Status
==========  =  ====  =========  =======  ========  ========  =============  ========  ========  ======
tt          5  0     0.637      63.8     64.4      63.5      1.99           1.52      1.19      pass
tt          5  1     0.734      62.4     64.3      63.5      2.37           1.41      1.19      pass
tt          5  2     0.829      63.1     64.0      63.4      2.20           1.30      1.18      pass
tt          5  3     0.905      63.8     63.6      63.3      1.98           1.21      1.17      pass
tt          5  4     1.004      64.4     63.1      63.3      1.66           1.13      1.15      pass
tt          5  5     1.090      64.2     62.8      63.1      1.40           1.08      1.12      pass
tt          6  0     0.829      63.7     63.9      62.1      2.03           1.28      1.01      pass
tt          6  1     0.935      64.3     63.5      62.1      1.76           1.19      1.01      pass
tt          6  2     1.072      64.0     62.9      62.1      1.31           1.10      1.00      pass
tt          7  0     1.052      63.6     63.0      60.5      1.22           1.11      0.88      pass
tt          8  --    --         --       --        --        --             --        --        fail
ss          5  0     0.758      63.2     64.9      60.8      1.83           1.41      0.65      pass
ss          5  1     0.891      64.9     65.1      60.9      1.42           1.32      0.66      pass
ss          5  2     1.085      64.3     65.2      60.8      0.93           1.22      0.65      pass
ss          6  0     1.108      62.7     65.1      58.4      0.76           1.19      0.56      pass
ss          7  --    --         --       --        --        --             --        --        fail
ss          8  --    --         --       --        --        --             --        --        fail
ff          5  1     0.550      63.3     62.4      63.3      1.88           1.53      1.89      pass
ff          5  2     0.655      63.2     61.9      63.3      2.28           1.44      1.88      pass
ff          5  3     0.716      62.3     61.5      63.3      2.74           1.37      1.85      pass
ff          5  4     0.778      61.8     61.0      63.2      2.90           1.31      1.82      pass
ff          5  5     0.822      62.3     60.7      63.2      2.73           1.26      1.79      pass
ff          5  6     0.877      62.8     59.6      63.1      2.51           1.16      1.75      pass
ff          5  7     0.919      63.0     59.1      63.0      2.42           1.12      1.72      pass
ff          6  0     0.664      63.3     61.5      62.7      2.18           1.37      1.61      pass
ff          6  1     0.739      62.3     61.0      62.7      2.72           1.30      1.60      pass
ff          6  2     0.814      62.6     60.3      62.6      2.63           1.22      1.59      pass
ff          6  3     0.871      63.1     59.7      62.5      2.36           1.17      1.57      pass
ff          6  4     0.945      63.3     59.1      62.4      2.22           1.12      1.54      pass
ff          6  5     1.003      63.4     58.6      62.3      1.99           1.08      1.52      pass
ff          6  6     1.075      63.1     57.3      62.1      1.75           0.99      1.48      pass
ff          6  7     1.136      62.6     56.7      62.0      1.59           0.96      1.45      pass
ff          7  0     0.805      62.8     60.0      61.7      2.54           1.20      1.40      pass
ff          7  1     0.880      63.3     59.4      61.6      2.23           1.14      1.39      pass
ff          7  2     0.971      63.4     58.5      61.6      2.00           1.07      1.38      pass
ff          7  3     1.045      63.0     57.8      61.5      1.71           1.02      1.37      pass
ff          7  4     1.148      62.0     57.1      61.3      1.46           0.98      1.34      pass
ff          8  0     0.947      63.4     58.5      60.5      1.96           1.07      1.24      pass
ff          8  1     1.041      62.7     57.7      60.4      1.60           1.02      1.24      pass
ff          8  2     1.169      61.0     56.7      60.3      1.30           0.96      1.23      pass
ff_hot      5  2     0.521      63.0     63.0      52.9      1.92           1.92      0.73      pass
ff_hot      5  3     0.593      63.1     63.1      53.0      1.85           1.84      0.73      pass
ff_hot      5  4     0.687      63.1     63.0      53.1      1.84           1.77      0.73      pass
ff_hot      5  5     0.748      63.1     63.0      52.9      1.85           1.75      0.73      pass
ff_hot      5  6     0.823      62.9     62.9      52.8      1.63           1.64      0.72      pass
ff_hot      5  7     0.889      62.2     62.8      52.5      1.42           1.59      0.71      pass
ff_hot      6  0     0.553      63.0     63.0      49.3      1.75           1.76      0.62      fail
ff_hot      6  1     0.651      62.9     63.0      49.4      1.67           1.69      0.62      fail
ff_hot      6  2     0.763      62.9     62.8      49.9      1.68           1.62      0.63      fail
ff_hot      6  3     0.847      61.9     62.7      50.0      1.36           1.56      0.64      pass
ff_hot      6  4     0.975      59.7     62.5      50.1      1.09           1.49      0.64      pass
ff_hot      6  5     1.095      55.7     62.4      49.9      0.84           1.48      0.63      fail
ff_hot      7  0     0.780      62.4     62.6      46.7      1.48           1.53      0.55      fail
ff_hot      7  1     0.903      60.1     62.4      46.8      1.13           1.47      0.55      fail
ff_hot      7  2     1.096      53.8     62.1      47.3      0.76           1.41      0.57      fail
ff_hot      8  0     1.130      49.7     61.8      44.4      0.63           1.35      0.50      fail
ss_rc_low   5  0     0.583      61.8     61.6      47.2      1.43           1.39      0.58      fail
ss_rc_low   5  1     0.701      62.2     61.3      46.9      1.56           1.34      0.57      fail
ss_rc_low   5  2     0.824      61.6     60.9      46.5      1.39           1.28      0.56      fail
ss_rc_low   5  3     0.932      59.2     60.6      46.8      1.09           1.24      0.57      fail
ss_rc_low   5  4     1.114      52.5     60.5      46.1      0.73           1.22      0.55      fail
ss_rc_low   6  0     0.936      57.1     60.1      44.1      0.94           1.18      0.51      fail
ss_rc_low   6  1     1.151      47.7     59.8      43.8      0.59           1.14      0.50      fail
ss_rc_low   7  --    --         --       --        --        --             --        --        fail
ss_rc_low   8  --    --         --       --        --        --             --        --        fail
ff_rc_high  5  0     0.641      62.0     65.2      63.0      2.34           1.61      2.16      pass
ff_rc_high  5  1     0.741      58.9     65.5      63.3      2.84           1.48      2.10      pass
ff_rc_high  5  2     0.833      60.1     65.6      63.7      2.65           1.38      2.02      pass
ff_rc_high  5  3     0.906      61.4     65.6      64.0      2.44           1.23      1.95      pass
ff_rc_high  5  4     0.995      62.8     65.3      64.4      2.20           1.13      1.86      pass
ff_rc_high  5  5     1.068      63.9     65.3      64.6      1.97           1.10      1.80      pass
ff_rc_high  5  6     1.151      64.7     64.6      64.9      1.78           0.99      1.71      pass
ff_rc_high  6  0     0.793      59.9     65.6      64.5      2.69           1.35      1.82      pass
ff_rc_high  6  1     0.891      61.9     65.6      64.7      2.35           1.25      1.77      pass
ff_rc_high  6  2     1.004      63.6     65.5      65.0      2.04           1.16      1.70      pass
ff_rc_high  6  3     1.098      64.7     65.0      65.2      1.79           1.04      1.64      pass
ff_rc_high  7  0     0.936      63.1     65.5      65.3      2.14           1.17      1.58      pass
ff_rc_high  7  1     1.056      64.7     65.2      65.4      1.77           1.08      1.53      pass
ff_rc_high  8  0     1.098      65.3     65.0      65.6      1.57           1.04      1.39      pass
==========  =  ====  =========  =======  ========  ========  =============  ========  ========  ======

Cold start and relock
~~~~~~~~~~~~~~~~~~~~~

==========  =  ===============  ===========  ======================  =====  ============  =======
Corner      N  Cold start (us)  Relock (us)  Loss flagged (periods)  Runts  Lanes parked  Status
==========  =  ===============  ===========  ======================  =====  ============  =======
tt          5  4.97             1.73         11.93                   0      4             pass
tt          6  4.91             1.60         11.82                   0      4             pass
tt          7  5.83             1.64         11.33                   0      4             pass
tt          8  --               --           --                      --     --            not run
ss          5  5.46             2.18         11.39                   0      4             pass
ss          6  6.04             2.29         10.94                   0      4             pass
ss          7  --               --           --                      --     --            not run
ss          8  --               --           --                      --     --            not run
ff          5  4.29             1.44         12.38                   0      4             pass
ff          6  4.57             1.40         12.27                   0      4             pass
ff          7  4.61             1.36         12.16                   0      4             pass
ff          8  5.79             1.38         11.93                   0      4             pass
ff_hot      5  4.70             1.46         11.60                   0      4             pass
ff_hot      6  4.66             1.47         11.46                   0      4             pass
ff_hot      7  4.84             1.45         11.41                   0      4             pass
ff_hot      8  6.95             2.83         10.88                   0      4             pass
ss_rc_low   5  4.87             1.50         11.26                   0      4             pass
ss_rc_low   6  6.46             2.17         11.14                   0      4             pass
ss_rc_low   7  --               --           --                      --     --            not run
ss_rc_low   8  --               --           --                      --     --            not run
ff_rc_high  5  3.92             2.08         12.22                   0      4             pass
ff_rc_high  6  5.53             2.06         12.05                   0      4             pass
ff_rc_high  7  6.82             2.19         11.86                   0      4             pass
ff_rc_high  8  6.23             2.16         11.49                   0      4             pass
==========  =  ===============  ===========  ======================  =====  ============  =======

Settling run on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========  =  ====  ===========  ===============  ================  ===============  ===============  =======
Corner      N  Band  Cycles held  Model error (%)  Final error (ps)  Final vctrl (V)  Lock entry (us)  Status
==========  =  ====  ===========  ===============  ================  ===============  ===============  =======
ss_cold     5  --    --           --               --                --               --               fail
ss_cold     6  --    --           --               --                --               --               not run
ss_cold     7  --    --           --               --                --               --               not run
ss_cold     8  --    --           --               --                --               --               not run
ff_hot      5  6     208          1.60             -7.60             0.838            0.520            pass
ff_hot      6  3     165          1.42             -7.36             0.862            0.950            pass
ff_hot      7  0     155          0.80             -7.82             0.795            1.050            pass
ff_hot      8  0     44           10.53            -35.37            1.109            2.160            pass
ss_rc_low   5  3     123          2.46             0.48              0.945            1.370            pass
ss_rc_low   6  0     97           2.54             2.50              0.948            1.630            pass
ss_rc_low   7  --    --           --               --                --               --               not run
ss_rc_low   8  --    --           --               --                --               --               not run
ff_rc_high  5  2     95           2.52             2.64              0.842            1.650            pass
ff_rc_high  6  0     80           3.32             -11.19            0.801            1.800            pass
ff_rc_high  7  0     10           13.49            41.66             0.941            2.500            fail
ff_rc_high  8  0     38           6.12             -23.63            1.090            2.220            pass
==========  =  ====  ===========  ===============  ================  ===============  ===============  =======

Running the sweep
-----------------

The model bench steps the ring about one lock point. The extracted ring does not reach 800 MHz at
tt and ss, so the sweep first runs band 0 at 1.2 V and puts the step at the highest N that it
reaches (``--step-divide`` of the model bench, 8 by default as in CI). The step deck's divider
then divides by that N as well. The transistor part takes its N from the model fit of its
crossing, so ``--parts loop`` runs the crossings' model parts too. A crossing whose model fit
fails still gets its transistor runs for the N that band 0 reaches at 1.2 V.

Two points run at a time, each on one core, in this order: the crossings' fits, the highest N
that a band holds at each crossing on transistors, the fits at tt, ss and ff, then the lower N on
transistors from the top down. ``--minutes`` stops new points after a time budget, and the points
left are recorded as not run. Once a minute the sweep prints the points done of the total, the
time left, and for each running point which run it is on. For a settling run this is the
simulated time and the reference cycles done. Each finished point is written at once to
build/sweeps/results.json with its status and reason. Three lines of the run recorded here:

.. code-block:: text

   # 31 min: 10 of 23 points done, about 27 min left
   #   loop ff_hot N = 8: loop bench, settling run 2507 of 3247 ns, 248 of 322 reference cycles (9 min in)
   #   loop ss_rc_low N = 6: loop bench, settling run 745 of 3247 ns, 72 of 322 reference cycles (8 min in)

The time left read low in that run while the only finished settling run was the one that
stopped after 2 minutes at ss_cold. Only points that pass now set the guess of a point's time.

.. code-block:: text

   make sweeps                                    # everything, two at a time
   make sweeps OPTIONS="--corners tt,ss --parts model"
   make sweeps OPTIONS="--crossings ff_hot --divides 8 --parts loop"
   python -m phasering.sweeps --tables build/sweeps/results.json   # this record's tables
