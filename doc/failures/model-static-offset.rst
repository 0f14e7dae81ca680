Loop model settling to the wrong static error
=============================================

The first comparison of the loop model with the settling run at tt (30 uA pump, band 1) gave
model_error_pct = 17.3. The run settled at -38 ps while the model settled within 1 ps of zero, so
the two differed by 34 ps at cycle 150, and the difference added to the 95 ps peak at cycle 17.

The model took its static error from the pump mismatch alone, which the block run put at
-0.5 ps (30.72 and 30.65 uA with a 241 ps reset pulse). Most of the run's error comes from the
switching of the detector and pump, which a mismatch of steady currents does not show.

The loop bench now drives the detector into a pump held at vctrl with fb skewed from -200 to
+200 ps, takes the net charge of one cycle at each skew, and finds the skew at which it is zero.
The model gets that skew, less its own mismatch offset, as its detector skew. With the pump
re-centred to 15.4 uA the block run put the zero at -48.1 ps, and the run and the model then ended
within 1 ps of each other over the last 30 cycles. The peak difference during the pull-in is not
mended by this and is listed in the results.

Run: ``python -m phasering.benches.loop --corner tt`` (schematic, ring and divider as fitted
stand-ins).
