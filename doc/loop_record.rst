Whole-deck settling run
=======================

``make loop CORNER=tt N=8`` runs the settling run on the whole transistor deck: bias, ring with
its V2I, nine buffers and the phase bus wires, divider, detector, pump with its amplifier, loop
filter and four selectors with 50 fF lane loads, all as transistors from spice/. The band is
preset at vmid as the band search would pick it, the ring is released from rst, and the
reference is placed 500 ps ahead of the fb edge that follows the release of hold. The deck then
runs 250 reference cycles. This is the record of that run. It is a schematic figure with the
estimated wire loads of spice/wires.spice. Nothing here is extracted.

Run
---

The run was made from the tree of commit b9aee82 (the first-cut ring with its start pattern
1,0,1,0,1,1,1,1,1 and the first-cut 30 uA pump), on a machine shared with other ngspice jobs.
``make loop CORNER=tt N=8`` printed the record below, and ``--reuse`` measured the same
waveforms again once the pulse-width and spacing figures were added to the script.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - band preset at vmid (0.843 V)
     - 1, ring at 761.1 MHz
   * - reference cycles run
     - 251
   * - phase error at release, fb minus reference
     - +487 ps
   * - phase error at the end
     - -64.4 ps
   * - cycles held in lock at the end (window 50 ps, change below 5 ps a cycle)
     - 0
   * - divided-clock count errors, last 20 cycles
     - 0
   * - power, last 20 cycles
     - 5.92 mW
   * - vctrl at the end
     - 0.894 V
   * - up and dn pulse widths, mean of the last 20 cycles
     - 205.9 ps and 275.0 ps
   * - spacing error of the nine phases, worst of the last 20 cycles
     - 8.96 ps
   * - simulated time
     - 2,531 ns
   * - wall time
     - 5,857 s (1 h 38 min)
   * - simulated ns per wall second
     - 0.43

The ring starts 5% slow at vmid, so the error
first grows to 2.6 ns before vctrl pulls the ring up. The tail then decays with the time constant
of R and C1 (7.3 kOhm and 60 pF, 438 ns) and passes +5 ps near cycle 150.

At 0.43 simulated ns per wall second a whole-deck settling run of 2.5 us takes over an hour and a
half at one corner, so CI keeps to the two runs of the plan: the settling run with the ring and
divider fitted at each corner, and ten cycles of the whole deck started in lock. An earlier run of
the same deck ran at about 0.2 ns per second on a more heavily loaded machine.

The run holds no cycle in lock at its end
-----------------------------------------

The error does not settle to one static offset. It moves in three steps of about -20 ps, each
over three to five cycles, and does not come back after any of them:

.. list-table::
   :header-rows: 1

   * - Cycles
     - Error before and after
     - up and dn pulse widths after the step
   * - 152 to 156
     - +4.7 ps to -14.7 ps
     - 222 ps and 252 ps (before: 238 ps and 246 ps)
   * - 181 to 185
     - -19.6 ps to -40.2 ps
     - 206 ps and 268 ps
   * - 244 to 250
     - -44 ps to -64 ps
     - 208 ps and 294 ps

In the last step vctrl moves by less than 0.4 mV, but the ring's period drops from 1250.0 ps to about
1249.2 ps for two or three cycles and then returns to 1250.0 ps, which moves fb 20 ps earlier.
The nine phase spacings show where this comes from. Through the whole hold the sorted phase steps
alternate near 131 and 147 ps against the 138.9 ps of T/9, the signature of an offset between the
two rising tokens. That pattern drifts slowly and then rearranges within a few cycles (before the
last step the spacing error falls from 7.7 to 5.0 ps and rises again to 8.6 ps), and the ring's
period moves while it does. This is the slow token-offset mode of the review's finding on the
rising tokens, loaded at every reset by the start pattern that put all four tokens in stages 0
to 3.

A type-II loop should pull such a phase step back within a few cycles. This one does not, and the
pulse widths show why. Zero net pump charge per cycle holds with the dn pulse 8 ps longer than up
before the first step, 30 ps longer after it and 62 ps longer after the second, all at the same
vctrl and so the same DC currents, which match within 5% over the control range. The pump's charge
per pulse therefore barely follows the pulse width in this range. Near balance the pump behaves as
if it had a soft dead zone tens of picoseconds wide, where the switch charge and the amplifier's
recovery after each pulse outweigh the current times the width difference. Each event of the ring
is left in place, and three of them walk the error out of the 50 ps lock window.

Both causes are in the design, not in the script or the lock definition. The fixes follow this
run: the ring now starts with its tokens spread (1,0,0,1,1,0,0,1,1), its token-offset decay time
is measured by the ring bench, and the pump was redesigned to balance near lock (second run and
pump balance below).

Second run, with the spread tokens and the tied bottom plates
--------------------------------------------------------------

The run was repeated from the tree of commit 75cc7be: the ring with its tokens spread
(1,0,0,1,1,0,0,1,1) and the band capacitors' open bottom plates tied by pfets, and still the
first-cut 30.7 uA pump. ``make loop CORNER=tt N=8`` printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - band preset at vmid (0.843 V)
     - 0, ring at 832.1 MHz
   * - reference cycles run
     - 251
   * - phase error at release, fb minus reference
     - +449 ps
   * - phase error at the end
     - -45.0 ps
   * - cycles held in lock at the end
     - 58
   * - divided-clock count errors, last 20 cycles
     - 0
   * - power, last 20 cycles
     - 5.75 mW
   * - vctrl at the end
     - 0.813 V
   * - up and dn pulse widths, mean of the last 20 cycles
     - 217.7 ps and 272.9 ps
   * - spacing error of the nine phases, worst of the last 20 cycles
     - 10.0 ps
   * - wall time, and simulated ns per wall second
     - 10,706 s (2 h 58 min), 0.24 on a machine running seven other ngspice jobs

The loop now holds 58 cycles at the end, inside the 50 ps window by 5 ps only. The static offset
of about -45 ps is the 30.7 uA pump's own: the pump balance bench, written after the first run,
found that pump's skew of zero net charge at +34 ps at 0.5 V and -29 ps and -42 ps at 0.85 and
1.2 V (tt), moving with vctrl because the large PMOS switch's charge split changed with the
output voltage. That, not a dead zone, is what the first run's pulse widths showed (see the
failure note on the pump's charge per pulse near balance). The redesigned 15.4 uA pump balances
within 6 ps at every corner and vctrl, and the settling run at tt now ends at -4.9 ps. The whole
deck with the redesigned ring and pump is the third run below.

Third run, on the redesigned ring
---------------------------------

The run was repeated from a clean clone of commit 614d22f: the redesigned ring and V2I, the
20.5 uA pump, the selectors' phase copies, the divider's 115 ps lock window and its faster fb
edge. A run at chgtol 1e-16, the setting that make loop takes by default, was started first
from commit 7464d79 and stopped after 168 ns. It ran at 0.13 simulated ns per wall second, so its
2.5 us would have taken about 5.3 hours. The record below is therefore taken at ngspice's
default chgtol (``python -m phasering.benches.whole_loop --corner tt --divide 8 --chgtol 1e-14``,
the script of make loop with its chgtol given), and the choice of tolerance for make loop stays
open (next section). The figures are schematic figures with the estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - band preset at vmid (0.843 V)
     - 2, ring at 777.4 MHz
   * - reference cycles run
     - 251
   * - phase error at release, fb minus reference
     - +602 ps
   * - largest phase error in the pull-in
     - +2013 ps at cycle 12
   * - first cycle of the final lock
     - 143
   * - cycles held in lock at the end
     - 108
   * - phase error at the end
     - +1.5 ps
   * - divided-clock count errors, last 20 cycles
     - 0
   * - power, last 20 cycles
     - 10.98 mW
   * - vctrl at the end
     - 0.875 V
   * - up and dn pulse widths, mean of the last 20 cycles
     - 257.5 ps and 249.6 ps
   * - spacing error of the nine phases, worst of the last 20 cycles
     - 1.49 ps
   * - wall time, and simulated ns per wall second
     - 6,627 s (1 h 50 min), 0.38 on a machine running two to nine other ngspice jobs

The ring starts 2.8 % slow, so the error first grows to 2 ns while vctrl climbs, and then falls
without a slipped cycle. It enters the 50 ps window at cycle 143 and stays there. From cycle 215
to 247 it sits between +3.3 and +3.5 ps, and the last three cycles read 2.6, 2.0 and 1.5 ps, a
drift of about 0.6 ps a cycle that the lock definition's 5 ps allows. The late step of the
first run, and the 5.1 ps of spacing error that the lanes' load gave the second, are gone: the
nine phases end 1.49 ps from even with all four lanes running on phase 0. The lock transient of
this run was in plots/lock_transient.png (``make plots`` in the run's clone), which now shows the
run on the extracted ring at ff (next section). Power matches the inlock
bench's aligned run at tt (10.98 mW in the clean-clone run of commit 70aff13).

Runs on the extracted ring
--------------------------

With the drawn ring's layout in pll.toml, make loop runs the whole deck on the ring's extraction
(633 transistors and 2511 capacitors) with the bias, buffers, selectors and loop blocks as
schematics. The three corners ran side by side, one core each, from a clean tree of commit ca119a7
with the band choice of commit eadd565, at ngspice's default chgtol
(``RING_NETLIST=build/extracted/ring.spice python -m phasering.benches.whole_loop --corner C --divide 8
--chgtol 1e-14``, the script of make loop with its chgtol given, as for the third run). The
figures are extracted-ring figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band preset, and the ring at the start level
     - 0 at vhi (1.190 V), 742.9 MHz
     - 0 at vhi (1.206 V), 615.5 MHz
     - 0 at vmid (0.842 V), 727.9 MHz
   * - reference edges with an fb edge within half a period, of about 250
     - 247
     - 200
     - 250
   * - cycles held in lock at the end
     - 0
     - 0
     - 124 (from cycle 126, 1.29 us)
   * - phase error at the end
     - +692 ps
     - +22.8 ps (no lock)
     - -0.4 ps
   * - vctrl at the end
     - 1.557 V
     - 1.518 V
     - 0.946 V
   * - up and dn pulse widths, mean of the last 20 cycles
     - 1603 ps and 237 ps
     - 7441 ps and 312 ps
     - 193 ps and 187 ps
   * - power, last 20 cycles
     - 13.58 mW
     - 10.18 mW
     - 14.00 mW
   * - spacing error of the nine phases, worst of the last 20 cycles
     - 2.28 ps
     - not measured (no phase-0 edge had all nine phases after it within one period)
     - 3.10 ps
   * - wall time, and simulated ns per wall second
     - 9,191 s, 0.28
     - 7,360 s, 0.34
     - 12,756 s, 0.20

At tt and ss the band search ends in band 0, whose top lies below 800 MHz, so the sequencer
presets vctrl to vhi and the pump drives it beyond the control range. At tt vctrl reached 1.557 V
after 2.5 us and the ring was still 1 % slow: the error grew to 692 ps and the up pulses still
ran 1.6 ns a cycle. At ss the pump stayed on for 7.4 ns of every 10 ns cycle, vctrl stopped at
1.518 V, and 50 of the 250 reference edges found no fb edge within half a period, so fb kept
slipping cycles. Neither is a lock, and both follow from the ring's speed (review3-32). The
power at tt, 13.58 mW with vctrl at 1.557 V and the ring just under 800 MHz, is above the 12 mW
row, where the schematic ring took 10.98 mW in lock, so the extracted wiring costs about 2.6 mW
at tt.

At ff the band search ends in band 0, whose range holds 800 MHz, and the sequencer presets vctrl
to vmid, where the ring runs 9 % slow. fb falls behind by about 1 ns a cycle until vctrl catches
up, the phase error passes half a reference period between about 0.07 and 0.25 us (where the
nearest-edge reading in the plot wraps to the other sign), and then falls steadily. The run enters
the 50 ps window at cycle 126 (1.29 us) and holds it for the last 124 cycles, ending at -0.4 ps
with vctrl at 0.946 V, close to the 0.9457 V that the inlock bench found at ff. The nine phases end
3.10 ps from even, against 1.49 ps for the schematic ring's third run at tt, and the power is
14.00 mW against the inlock bench's 13.98 mW at ff. The lock transient of this run is in
plots/lock_transient.png.

Tolerances of the whole deck
----------------------------

One pump pulse in lock carries about 5 fC (20.5 uA for the 250 ps reset pulse), and 20 ps of
skew about 0.4 fC, while ngspice's default chgtol is 10 fC. We therefore ran the inlock deck at
tt for 30 reference cycles at several tolerance settings (``python -m
phasering.benches.convergence``, from the tree of commit 25dbb25 with the schematic and its
estimated wire loads). Each run starts in lock at band 2 and 0.874 V with the reference 300 ps
early and ends at the deck's own static offset. The lock point came from the ring-and-divider
timing runs, so the first error is about 380 ps rather than 300 ps.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - Wall time
     - Error at cycle 10
     - Error at cycle 30
     - up and dn pulses, last 10 cycles
   * - defaults, 50 ps steps
     - 13,736
     - 20 min
     - +84.6 ps
     - -42.3 ps
     - 244.9 and 261.2 ps
   * - defaults, 25 ps steps (inlock and make loop so far)
     - 13,705
     - 15 min
     - +74.4 ps
     - -54.8 ps
     - 245.3 and 277.9 ps
   * - chgtol 1e-16, 25 ps steps
     - 42,363
     - 41 min
     - +72.8 ps
     - -70.7 ps
     - 246.0 and 295.2 ps
   * - reltol 1e-4, chgtol 1e-16, 10 ps steps
     - 133,302
     - 144 min
     - +62.9 ps
     - -78.8 ps
     - 246.6 and 305.0 ps

The maximum step does not bind at the defaults (both runs take about 13,700 points), yet the
two runs end 12 ps apart, and chgtol 1e-16 moves the end by another 16 ps. None of these ends
is a static offset. After 30 cycles C1 still holds 0.7 to 0.8 mV more than the ring needs and
the error sits in the loop's undershoot, whose tail decays with R C1 (438 ns). Read from the
net charge per cycle against the phase error instead, the static offset of the default and the
chgtol 1e-16 runs is -22.5 and -21.1 ps (note on the static offset from the divider's slow fb
edge). The tolerances therefore move the slow transient by up to 16 ps and the static offset by
about 1 ps. make loop, whose lock figure reads that transient against 50 ps, now runs at chgtol
1e-16. The first ten cycles, which the inlock bench reads, move much less (10 ps at the first
cycle and 2 ps at cycle 10 on a 300 ps response). A run of the inlock bench by hand at tt with
``--chgtol 1e-16`` gave model_error_pct 0.80 % against 3.19 % at the defaults, power 10.96
against 10.98 mW, and the same counts, corrections and lock-window cycles, so the inlock bench
keeps the defaults.

The finest setting that finished, reltol 1e-4 with chgtol 1e-16 and 10 ps steps, still moves
the transient by 10 ps at cycle 10 and 8 ps at cycle 30 against chgtol 1e-16 alone, and took
nearly ten times as long as the defaults. So the slow transient has not stopped moving at any
setting that runs in reasonable time, while power (10.96 mW) and the spacing of the nine phases
(within 0.3 ps) have. Two finer settings did not finish. At reltol 1e-5, chgtol 1e-16 and 5 ps
steps ngspice stalled at 29.6 ns, taking steps of a few femtoseconds for 15 minutes, and was
stopped. A run at reltol 1e-4, chgtol 1e-15 and 10 ps steps was stopped by the machine's memory
limit at cycle 18 (ngspice held every node of the deck, 7.5 GB), and the whole deck now keeps
only the vectors that it writes. The choice of settings for make loop therefore stays open. At
chgtol 1e-16 make loop runs at about 0.13 simulated ns per second, so one run of its 2.5 us
takes over five hours, and the third run above was taken at the defaults.

Script
------

An earlier run of the same deck simulated all 2,531 ns and then failed, because the deck wrote
its stop time with six digits and the power window used the unrounded value. The script now
writes the stop time with twelve digits, takes its windows from the last sample of the run,
measures each figure on its own and writes every figure it could not measure as failed with its
reason, so a finished run always leaves a record. It prints the simulated time, the reference
cycles done and the time left once a minute while ngspice runs, and ``--reuse`` measures the
waveforms of the last finished run again.
