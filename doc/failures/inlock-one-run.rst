Inlock bench as one whole-deck run a corner
===========================================

The inlock bench was the longest run of the signoff configuration: 13.2, 11.3 and 19.7 minutes
at tt, ss and ff in the baseline run of commit 25201da on this machine (beside other jobs), of
which the aligned whole-deck run with the four selectors took 6.4, 5.2 and 9.9 minutes and the
two offset runs with the lanes cut to their load 3.6, 3.2 and 5.7. The preparation (eight bands
at vmid, six fit points, three timing runs on the lanes-cut whole deck, the ring step and the
pump and detector runs) took 3.0 to 4.1 minutes a corner.

One run
-------

The bench now runs the whole deck once a corner, with the four selectors as transistors. It
starts in lock as before (.ic on vctrl and C1 at the lock point, hold until 1 ns after the
first fb edge) and runs ten reference cycles after the release. The reference is a PWL source
with 100 ps edges through 100 Ohm, and its edges move as follows.

.. list-table::
   :header-rows: 1

   * - Cycles after the release
     - Reference edge
     - Figures read
   * - 1 to 4
     - on the grid
     - power, lock window, the model's start inputs
   * - 5 to 7
     - 300 ps late, so fb reads 300 ps early
     - correction from C1, model agreement
   * - 8 to 10
     - 300 ps early, a step of 600 ps, so fb reads 300 ps late
     - correction from C1, model agreement

The count is taken over every cycle. Power is averaged over the four aligned cycles, and the
lock-window flag is read half a period before each reference edge up to the first step, five
readings that each follow an aligned cycle. The correction of each step is the move of C1 from
half a period before it to half a period before the next step, or to the end of the run.

A second step back to the grid (300 ps) was the first choice. The loop model with the
baseline's tt fit showed that it cannot be read from C1: three cycles after the first step fb is
still about 240 to 280 ps early, so the step back leaves only 50 to 100 ps to correct, and C1 keeps falling for a
cycle as the charge of the last down pulses moves from C2 through R (about 14 ns). Over the
three cycles after it C1 moved -10 to -32 uV in the model (offsets of -35 and +35 ps), a wrong
correction although the pump drove the right way. With the 600 ps step the same model gives
+114 to +137 uV.

The deck starts 0.03 to 0.08 % off frequency and relaxes toward its own static offset. The model
(the linearised loop model with a reference that steps) therefore starts at the run's first
error after the release and takes a frequency error and a detector offset as inputs. The model
is linear in both, so they are fitted by least squares on its response to each over the four
aligned cycles, and the run and the model are compared from the first step on, as a share of
the 300 ps step. In the baseline's aligned run at tt, the same fit over four cycles predicted
the next six within 12 ps.

Preparation
-----------

The preparation is cut to what the rows need:

- the band, from the eight bands at vmid (the rule of the control logic's search),
- three ring points of 16 ns at vmid - 0.15, vmid and vmid + 0.15 V, only for a first guess,
- the ring step, from 30 mV below the guess to 30 mV above it: the ring lag, and the frequency
  on both sides of the step, whose straight line gives the model its band and the slope,
- one timing run on the lanes-cut whole deck with hold on, at the vctrl where that line meets
  800 MHz: the divider delay, and the first fb edge, moved to the lock frequency,
- the pump, detector and filter runs at the lock point.

The ring step's line put the timing run 0.04 to 0.14 % off 800 MHz (0.28 % in the 50 ps run
below). The timing run's first fb edge is moved to the lock frequency by scaling its time from
the first ring edge with the ring period. Pairs of the baseline's timing runs 0.3 to 3 % apart
show that this falls up to 7 ps short per percent of the move, so a timing run more than 0.4 %
off is repeated at the corrected vctrl. At every corner one timing run was enough. The first
error at the held edge is +9.1 to +9.7 ps, as in the baseline's aligned run (9.0, 7.9 and
10.6 ps at tt, ss and ff), because the timing deck lacks the selectors' load on rst_ring.

Time step
---------

We ran the whole bench by hand at ff (``python -m phasering.benches.inlock --max-step``, with
signoff's header and netlist of the sim run) at four maximum steps, each with its own timing run,
since the lock point moves with the step. Changing the step of the whole-deck run alone, with the
lock point of 25 ps, made the 12.5 ps run drift to +80 ps over the aligned cycles.

.. list-table::
   :header-rows: 1

   * - Max step
     - Time points
     - Whole-deck run
     - Bench
     - Phase error, cycles 1 to 10 (ps)
     - C1 moves (mV)
     - Power
     - Model
   * - 50 ps
     - 5,749
     - 9.1 min
     - 11.2 min
     - 0.6 8.5 12.7 13.2 -288.5 -263.0 -222.8 419.3 412.2 369.2
     - -0.2278, +0.2173
     - 12.888 mW
     - 5.09 %
   * - 25 ps
     - 5,753
     - 8.9 min
     - 11.4 min
     - 9.3 12.1 13.4 13.3 -286.9 -265.1 -229.1 413.1 405.3 364.9
     - -0.2303, +0.2139
     - 12.894 mW
     - 2.27 %
   * - 12.5 ps
     - 9,014
     - 9.1 min
     - 11.3 min
     - 8.6 11.2 13.2 14.7 -284.0 -259.8 -222.1 418.6 410.0 370.6
     - -0.2260, +0.2165
     - 12.884 mW
     - 1.13 %
   * - 6.25 ps
     - 17,880
     - 14.5 min
     - 16.8 min
     - 8.4 11.0 12.9 14.3 -284.6 -260.2 -222.4 418.5 410.0 370.6
     - -0.2271, +0.2161
     - 12.873 mW
     - 1.39 %

Every run counted right, corrected both steps the right way and kept the lock window set. The
25 ps run is the sim run of the bench before its timing run was cut to one, and its two timing
runs gave a first error of +11.4 ps.

We keep the largest step at which halving it moves no per-cycle phase error by more than 1 % of
the 300 ps step, no C1 move by more than 2 % and the power by no more than 0.1 %, and leaves the
count, the corrections and the lock window as they are. From 50 to 25 ps the phase errors moved
by up to 8.7 ps and from 25 to 12.5 ps by up to 7.0 ps, while from 12.5 to 6.25 ps they moved by
0.6 ps, C1 by 0.5 % and the power by 0.09 %. The bench therefore runs at 12.5 ps. At tt the
move from 25 to 12.5 ps was 11.4 ps.

At ff the step costs nothing down to 12.5 ps, because the solver's iterations set the time
there: 30 ns of the deck at 12.5 ps took 4.9 iterations a point at ff against 4.5 at tt, with
no point rejected, and four fifths of the time went into loading the devices, of which the
selectors hold 2,332 of 3,409. At tt the finer step took the whole-deck run from 6.0 to 7.9
minutes.

Figures
-------

Before is the baseline run of commit 25201da on this machine, which gave the figures of the
clean-clone CI run of commit 70aff13. After is ``signoff sim signoff/pll.toml inlock`` at each
corner from the tree of this change (schematic with estimated wire loads), run two at a time
beside other jobs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - count_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wrong_corrections
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - power_mw
     - 10.975
     - 10.955
     - 9.735
     - 9.716
     - 12.894
     - 12.884
   * - lockwin_clear_cycles
     - 0 of 10
     - 0 of 5
     - 0 of 10
     - 0 of 5
     - 0 of 10
     - 0 of 5
   * - model_error_pct
     - 2.64
     - 0.75
     - 2.16
     - 0.47
     - 1.31
     - 1.13
   * - band
     - 2
     - 2
     - 1
     - 1
     - 4
     - 4
   * - bench time (min)
     - 13.2
     - 10.5
     - 11.3
     - 9.9
     - 19.7
     - 12.0
   * - whole-deck runs (min)
     - 10.0
     - 8.4
     - 8.4
     - 7.8
     - 15.6
     - 9.7

The model figure is not the same measurement before and after. Before, half the difference of
two offset runs on the lanes-cut deck was compared with the model's response to the offset
alone over ten cycles. After, the run itself is compared over the six cycles from the first step
on, with the frequency error and offset fitted on the four cycles before it.

The three corners took 32.4 minutes against 44.2 before. At 25 ps the bench took 8.2, 6.5 and
11.4 minutes at tt, ss and ff (its first form, with two timing runs at ff). The whole-deck run of
ten cycles with the four selectors is still 7.8 to 9.7 minutes on this machine at 12.5 ps, so
the inlock bench does not come under 12 minutes a corner on the slower reference machine, at ff
at any step. A selector with fewer devices remains the lever.

Runs: ``signoff sim signoff/pll.toml inlock --corner tt`` (and ss, ff) before and after the
change, the bench by hand at ff with ``--max-step`` 50, 12.5 and 6.25 ps, and 30 ns of the
whole deck at tt and ff with ``rusage all`` after the transient (schematic).
