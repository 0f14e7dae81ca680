Loop model
==========

The loop model is a sampled model of the PLL that steps from one detector, pump or divider event
to the next. Every figure in it is measured by the model bench (``phasering.benches.model``) at
the corner it runs, on the schematic with estimated wire loads, and written to ``fit.json`` in
the bench's run folder. The control logic's cocotb benches use the same model as their plant,
and the settling run and inlock benches compare its step response with the transistors.

Equations
---------

The detector sets up on a reference edge and dn on an fb edge, each after the measured detector
delay, and clears both one reset pulse after the second has set. While up or dn is high the pump
drives its measured current at the present vctrl into the filter. Between events the current is
constant, so the filter follows its exact solution: the charge on C1 and C2 grows with the pump
current, and the voltage across R relaxes with the time constant R C1 C2 / (C1 + C2).

The ring runs at f(v) of its band, a shape-preserving cubic through the measured points, and v
follows vctrl through a first-order lag of the measured ring time constant. The divider launches
fb on every Nth rising ring edge and fb rises one divider delay later. lockwin is sampled as the
divider does it: up low on the ring edge before the launch, up and dn low on the falling edge one
and a half periods after it. Hold parks both currents. A preset code pulls vctrl to its level
with the measured settling time (read as an exponential that settles 0.55 V into 10 mV), and C1
follows through R. Before the measured bias settling time the pump and the preset do nothing.

The margins come from the linearised open-loop gain, written out term by term and handed to
python-control:

    L(s) = Icp / (2 pi) x Z(s) x 2 pi Kvco / (s (1 + s tau_ring)) x 1 / N x exp(-s t_d)

with Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))). Icp is the mean of the up
and down currents at the lock point and Kvco the slope of the band's curve there. The delay t_d
is half a reference period for the sample and hold, plus the detector and divider delays, and it
enters as a sixth-order Pade approximant. The crossover and phase margin are python-control's
stability margins, and the bandwidth is the -3 dB frequency of L / (1 + L).

What the bench measures
-----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - f(vctrl) of every band at 0.5, 0.675, 0.85, 1.025 and 1.2 V
     - ring with buffers and phase bus from reset, 24 ns, the last two periods
   * - ring lag and divider delay
     - ring and divider at N = 8 in the band picked for 800 MHz, vctrl stepped by 60 mV at 24 ns
   * - up and down pump currents
     - bias and pump, output held by a source swept from 0.05 V to 0.05 V below vdd
   * - R, C1 and C2
     - small-signal sweep of the filter with its wire at vmid, 1 kHz to 1 GHz, fitted
   * - detector delay and reset pulse
     - detector driving the pump, reference 2 ns ahead of fb
   * - preset settling
     - bias, pump and filter, vctrl and C1 0.55 V below and above vmid, preset to vmid
   * - bias settling and levels
     - bias enabled through 100 Ohm with every output loaded, and its operating point

Frequencies are taken over two periods, which cancels the alternation of the two rising tokens.
The ring is still settling from reset at 24 ns, by about 0.5% on the slowest points, which
the run time budget of the bench does not allow us to remove.

The phase margin row takes the smallest margin over N = 5 to 8 and every band that holds
N x 100 MHz inside 0.5 to 1.2 V, at its lock point and at both ends of that range. The crossover
and bandwidth rows are read at N = 8 and 800 MHz in the band that the band search picks (the
nearest at vmid). The bench then runs the control logic's cold-start and loss-of-reference cases
on the same fit and prints their figures.

Nominal bandwidth
-----------------

The ring follows a vctrl step with a time constant of 7.4 ns at tt, because its starving
references settle slowly behind the stages' gate load. With the first 30.7 uA pump this lag and
the wide bands gave a 3.74 MHz crossover at N = 8, 800 MHz, and 44.4 deg as the smallest margin
at tt (model bench at tt on that pump). The pump mirror is now 3:2, which gives 15.4 uA at tt with
Icp R unchanged, and the crossover sits at 1.87 MHz (2.00 MHz before the stage and buffer
changes of the third spacing attempt). A first try at this current was withdrawn
because the settling run then ended at -48 ps at tt and -92.5 ps at ss: the pump's net charge
near balance moved with vctrl by tens of picoseconds of skew. The redesigned pump balances within
6 ps at every corner and control voltage (section Pump balance below), and the settling run at
tt now ends at -4.6 ps (loop bench in the run named under Results).

Results
-------

Every figure below is from the model fitted to the schematic with estimated wire loads, by the
model bench in the whole signoff run of ``bash .ci/run`` on a clean clone of commit 7a5ea41 (one
run a corner; the three fits are copied into tests/cases for the control logic's benches). That
tree has the 15.4 uA pump and the stage and buffers of the third spacing attempt. The cold-start
row is from the run of commit a3c72e9, in which the sequencer closes the loop from vmid unless the
end-band count is nearer; that run printed the same margins and crossover.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - smallest phase margin (deg)
     - 57.6
     - 59.0
     - 50.7
     - at least 50
   * - crossover at N = 8, 800 MHz (MHz)
     - 1.88
     - 1.12
     - 2.19
     - 1.6 to 2.4 at tt
   * - closed-loop bandwidth at N = 8, 800 MHz (MHz)
     - 3.17
     - 1.77
     - 3.58
     -
   * - margin at N = 8, 800 MHz (deg)
     - 60.8
     - 62.4
     - 61.5
     -
   * - pump current at that lock point (uA)
     - 15.4
     - 13.1
     - 18.3
     -
   * - ring lag (ns)
     - 7.38
     - 10.03
     - 4.30
     -
   * - cold start to lock (us)
     - 6.50
     - 7.12
     - 5.47
     - at most 8
   * - loss of reference flagged (reference periods)
     - 11.7
     - 11.3
     - 12.1
     - at most 16
   * - relock (us)
     - 0.76
     - 0.99
     - 0.85
     - at most 5

The cold-start and loss-of-reference figures come from the control logic's cases on the same
fit. In all three runs no lane pulse was shorter than 0.35 T and all four lanes stayed parked.

The smallest margin at ff (50.73 deg) is at N = 8, band 7, low end (0.500 V), where the gain is lowest
and the crossover falls toward the filter zero. It meets the row by 0.73 deg only, so a drawn
ring whose Kvco/f falls further at the bottom of a band will need the pump or the filter zero
moved. Cold start at ss (7.42 us) leaves 0.58 us of the 8 us row, most of it spent in the bias
settling, the 64-cycle counts of the band search and the pull-in from a band 11% off 800 MHz.

The tables give, for every N and every band that holds N x 100 MHz inside 0.5 to 1.2 V, the
margin, crossover and closed-loop bandwidth at the lock point and the margin and crossover at
both ends of the range, as the bench printed them.

tt::

     N band vlock_V  kvco/f_1/V  icp_uA   pm_lock fc_lock bw_lock   pm_0.5V fc_0.5V   pm_1.2V fc_1.2V
     5    2   0.605        1.02   15.40      61.2    1.78    2.96      61.7    1.29      60.2    2.01
     5    3   0.688        1.16   15.40      60.3    2.00    3.44      61.4    1.20      60.5    1.94
     5    4   0.762        1.32   15.40      59.0    2.25    4.02      60.9    1.09      61.0    1.83
     5    5   0.816        1.25   15.40      59.6    2.14    3.76      60.8    1.08      61.2    1.75
     5    6   0.875        1.14   15.40      60.4    1.97    3.38      59.7    0.94      61.4    1.68
     5    7   0.927        1.09   15.39      60.7    1.89    3.21      59.7    0.94      61.6    1.62
     6    0   0.559        0.90   15.40      61.6    1.59    2.57      61.7    1.32      61.0    1.83
     6    1   0.675        1.06   15.40      60.9    1.84    3.10      61.5    1.21      61.1    1.78
     6    2   0.764        1.27   15.40      59.4    2.18    3.87      61.0    1.10      61.4    1.69
     6    3   0.834        1.16   15.40      60.2    2.01    3.46      60.4    1.01      61.5    1.64
     6    4   0.915        1.07   15.39      60.9    1.86    3.13      59.5    0.93      61.7    1.54
     6    5   0.981        0.99   15.39      61.3    1.72    2.85      59.4    0.92      61.8    1.48
     6    6   1.053        0.88   15.38      61.7    1.54    2.49      57.8    0.80      61.8    1.42
     6    7   1.120        0.81   15.36      61.8    1.43    2.27      57.8    0.81      61.8    1.36
     7    0   0.712        1.15   15.40      60.4    1.98    3.40      61.2    1.15      61.7    1.58
     7    1   0.804        1.19   15.40      60.0    2.05    3.57      60.7    1.05      61.7    1.54
     7    2   0.898        1.04   15.40      61.0    1.81    3.03      59.8    0.96      61.8    1.47
     7    3   0.980        0.95   15.39      61.5    1.66    2.72      59.0    0.89      61.8    1.42
     7    4   1.078        0.82   15.37      61.8    1.45    2.31      57.9    0.81      61.8    1.34
     7    5   1.162        0.74   15.35      61.7    1.32    2.06      57.8    0.80      61.7    1.28
     8    0   0.827        1.08   15.40      60.8    1.87    3.17      60.4    1.02      61.8    1.40
     8    1   0.930        0.97   15.39      61.4    1.70    2.80      59.6    0.94      61.8    1.36
     8    2   1.040        0.83   15.38      61.8    1.46    2.32      58.6    0.85      61.7    1.30
     8    3   1.141        0.74   15.36      61.7    1.31    2.04      57.6    0.79      61.6    1.25

ss::

     N band vlock_V  kvco/f_1/V  icp_uA   pm_lock fc_lock bw_lock   pm_0.5V fc_0.5V   pm_1.2V fc_1.2V
     5    1   0.595        0.89   13.16      60.8    1.55    2.65      62.0    1.30      61.9    1.33
     5    2   0.721        1.04   13.17      59.0    1.81    3.23      62.3    1.17      62.1    1.27
     5    3   0.809        1.02   13.16      59.3    1.77    3.13      62.4    1.08      62.2    1.23
     5    4   0.913        0.90   13.15      60.7    1.56    2.68      62.3    0.99      62.4    1.13
     5    5   0.997        0.79   13.13      61.7    1.38    2.29      62.3    1.00      62.4    1.08
     5    6   1.100        0.67   13.09      62.3    1.18    1.88      62.1    0.93      62.4    1.08
     5    7   1.193        0.59   13.00      62.4    1.05    1.64      61.7    0.86      62.4    1.04
     6    0   0.664        0.88   13.17      60.8    1.55    2.64      62.3    1.21      62.4    1.11
     6    1   0.784        1.00   13.17      59.5    1.74    3.07      62.4    1.10      62.4    1.13
     6    2   0.910        0.84   13.15      61.2    1.47    2.48      62.3    0.99      62.4    1.07
     6    3   1.022        0.71   13.13      62.1    1.25    2.02      62.0    0.92      62.4    1.04
     6    4   1.169        0.56   13.04      62.3    1.00    1.54      61.5    0.83      62.2    0.95
     7    0   0.828        0.87   13.16      60.9    1.53    2.60      62.4    1.05      62.2    0.97
     7    1   0.966        0.73   13.14      62.0    1.29    2.10      62.2    0.95      62.2    0.98
     7    2   1.132        0.57   13.07      62.3    1.02    1.58      61.7    0.86      62.1    0.93
     8    0   1.007        0.63   13.13      62.4    1.12    1.77      62.1    0.93      61.7    0.85
     8    1   1.190        0.48   13.01      61.8    0.88    1.33      61.6    0.84      61.7    0.86

ff::

     N band vlock_V  kvco/f_1/V  icp_uA   pm_lock fc_lock bw_lock   pm_0.5V fc_0.5V   pm_1.2V fc_1.2V
     5    3   0.544        0.97   18.32      61.6    1.72    2.69      60.3    1.37      60.0    2.73
     5    4   0.627        1.20   18.32      61.6    2.10    3.41      59.5    1.26      60.4    2.61
     5    5   0.681        1.31   18.32      61.3    2.29    3.78      59.1    1.20      60.7    2.52
     5    6   0.729        1.57   18.32      60.1    2.71    4.72      57.9    1.10      60.9    2.43
     5    7   0.764        1.62   18.32      59.8    2.78    4.89      57.5    1.06      61.1    2.35
     6    1   0.540        0.93   18.32      61.5    1.66    2.58      60.3    1.37      60.8    2.47
     6    2   0.636        1.17   18.32      61.6    2.05    3.31      59.5    1.25      61.1    2.36
     6    3   0.701        1.39   18.32      61.0    2.41    4.05      58.7    1.16      61.2    2.30
     6    4   0.760        1.57   18.32      60.1    2.70    4.70      57.6    1.07      61.4    2.20
     6    5   0.801        1.52   18.32      60.4    2.63    4.53      57.0    1.03      61.6    2.12
     6    6   0.847        1.35   18.32      61.1    2.35    3.92      55.6    0.94      61.6    2.05
     6    7   0.889        1.31   18.32      61.3    2.29    3.79      55.1    0.91      61.7    1.99
     7    0   0.593        1.04   18.32      61.7    1.84    2.90      59.8    1.29      61.4    2.22
     7    1   0.682        1.22   18.32      61.5    2.13    3.47      59.0    1.19      61.5    2.14
     7    2   0.752        1.50   18.32      60.5    2.58    4.43      57.9    1.10      61.6    2.05
     7    3   0.804        1.46   18.32      60.7    2.52    4.30      56.9    1.02      61.7    1.99
     7    4   0.866        1.28   18.32      61.4    2.23    3.67      55.7    0.94      61.7    1.91
     7    5   0.916        1.24   18.32      61.5    2.16    3.53      55.0    0.91      61.7    1.84
     7    6   0.969        1.16   18.31      61.7    2.04    3.28      53.4    0.83      61.6    1.78
     7    7   1.017        1.07   18.31      61.7    1.90    3.01      52.8    0.81      61.6    1.72
     8    0   0.711        1.31   18.32      61.3    2.29    3.79      58.5    1.15      61.7    1.96
     8    1   0.778        1.43   18.32      60.8    2.48    4.21      57.5    1.06      61.7    1.89
     8    2   0.847        1.25   18.32      61.5    2.19    3.58      56.3    0.98      61.7    1.81
     8    3   0.907        1.19   18.32      61.6    2.09    3.38      55.1    0.91      61.6    1.76
     8    4   0.978        1.10   18.31      61.7    1.94    3.09      53.8    0.85      61.5    1.69
     8    5   1.035        1.00   18.31      61.6    1.78    2.80      53.0    0.81      61.4    1.63
     8    6   1.099        0.93   18.30      61.5    1.66    2.58      51.3    0.75      61.2    1.57
     8    7   1.155        0.87   18.29      61.2    1.56    2.40      50.7    0.73      61.1    1.53

Pump balance
------------

Near lock the detector and pump decide the static phase offset, and a pump whose charge per
period does not follow the skew would act as a dead zone. The pump balance bench
(``python -m phasering.benches.pump --corner CORNER``) checks both on the schematic. The detector
drives the pump through the loop's wire loads, the pump's output is held by a source at 0.5,
0.85 and 1.2 V, and fb is skewed against the reference by -80 to +80 ps (5 ps steps within
40 ps of zero, 10 ps beyond). Each skew runs two reference periods, and
the net charge of the second is taken from the source current. The whole sweep is one ngspice
job.

The bench prints the skew of zero net charge (balance_offset_ps, the worst of the three control
voltages), the largest deviation of the local slope dQ/dskew from the mean of the steady up and
down currents between 5 and 80 ps of skew either way (gain_error_pct), and that current at
0.85 V (pump_current_ua). We hold the offset within 10 ps and the slope within 20 % of the
current at every corner, so that halving the pump current for the nominal bandwidth leaves the
static offset well inside the 50 ps lock window.

.. list-table:: Pump balance with the 15.4 uA pump (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - skew of zero charge at 0.5 V (ps)
     - -0.26
     - -1.89
     - +0.33
   * - skew of zero charge at 0.85 V (ps)
     - -2.19
     - -2.54
     - -1.51
   * - skew of zero charge at 1.2 V (ps)
     - +1.19
     - +5.70
     - +0.24
   * - gain error (%)
     - 8.3
     - 9.6
     - 10.2
   * - pump current at 0.85 V (uA)
     - 15.40
     - 13.16
     - 18.32

The up current falls by 2.7 % at ss and 1.2 V, where the PMOS path runs short of headroom, and
that sets the largest offset. The slope is steepest within 20 ps of balance, where it stands up to
10 % above the steady current.

The 30.7 uA pump that preceded this one gave offsets of +34.0, -28.8 and -41.8 ps at tt over the
same three control voltages and a gain error of 44.4 % at ff and 1.2 V. The note on the pump's
charge per pulse near balance gives the cause and the two redesigns that failed.
