Spacing: mismatch budget out of reach of device area
====================================================

The specification holds the spacing error of the buffered phases to 12 ps at every one of 20
mismatch samples at tt. After the pull-down turn-off fix (attempt 1 in the ring token notes) the
worst sample is still 24.4 ps and the mean 14.9 ps.

Over 20 samples the worst error has been about 2.7 times the rms of the nine step deviations
(24.4 ps against 9.1 ps in attempt 1, and 34.3 ps read from the last cycles against 12.4 ps in
attempt 0). Meeting 12 ps therefore needs an rms of about 4.4 ps, a variance of about 19 ps^2.
Attempt 1 gives 82 ps^2.
With mismatch on one group at a time (six seeds each, on the attempt 1 stage), the starving
devices give 46 ps^2 and the buffers 17 ps^2. The rest, mainly the enable gates and the reverse
input inverter, gives about 19 ps^2 by difference.

By Pelgrom scaling every one of these devices would need about 4.2 times its gate area at the
same W/L. That cannot be had within the stage and buffer:

- The buffer input would grow from about 8 fF to about 34 fF on every phase. An extra 5 fF on
  each c node took band 0 at vctrl 1.2 V at ss from 912.5 to 858.1 MHz (6%). Taking the
  frequency as inversely proportional to the load, that puts about 79 fF on c in band 0, so
  26 fF more would take it to roughly 690 MHz, below the 800 MHz of the band plan. The gate
  inputs on f and rb load c in the same way.
- The starving devices are the load of vbp and vbn. Twice the area of Mpst already slowed the
  bias settling so far that the spacing bench could no longer fit 18 of its 20 samples, and it
  showed no gain in six longer runs (see the note on the starving device area).

The buffer input pair at the same area with half the length (attempt 3) cut its share from
26.5 to 15.5 ps^2 with mismatch on that pair alone, at 3% of band 0 speed at ss. With it the
variance over 20 samples is 65 ps^2 (8.1 ps rms) and the worst sample 21.7 ps, the best figure
reached.

A closer figure needs work outside the stage and buffer: a faster reference on vbp and vbn, so that the
starving devices can grow, or standard-threshold pfets for Mpst and its V2I diode, whose
mismatch coefficient is about half that of the lvt pfet. The row stays open.

Six of the 20 samples of attempt 0 and one of attempt 1 (seed 3) failed the bench's check that
the steps have settled, with a trend of 0.30 to 0.66 ps left beyond the fitted decay. Every
sample of attempt 3 fitted. The slow part follows the settling of vbp and vbn after the ring
starts, and the trend grows with the spacing error of the sample. A sample that fails the check
fails the row under signoff.

Runs: ``.venv/bin/python -m phasering.benches.spacing --corner tt --seed N``, seeds 1 to 20 for
each attempt and seeds 1 to 6 for the group runs (scratch copies of the netlist and of the kit's
model files); the ring bench's sweep deck at ss, band 0, vctrl 1.2 V, with and without 5 fF on
every buffer input. The rms figures come from the bench's waveform file, as the mean of the last
four cycles of each parity. All on the schematic with estimated wire loads.

The redesign of the stage, the V2I and the buffer (ring token notes, Redesign) took that route:
standard-threshold starving pfets fed by a V2I whose diodes are half a stage device, the whole
driver 2.4 times larger in ring current, and the devices whose thresholds sense the slow ramps at
0.2 and 0.3 um. Over the same 20 seeds by hand the worst sample is 11.02 ps and the mean 6.90 ps.
