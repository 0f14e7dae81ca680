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

The ring follows a vctrl step with a time constant of 8.3 ns at tt, because its starving
references settle slowly behind the stages' gate load. With the first 30.7 uA pump this lag and
the wide bands gave a 3.74 MHz crossover at N = 8, 800 MHz, and 44.4 deg as the smallest margin
at tt (model bench at tt on that pump). The pump mirror is now 3:2, which gives 15.4 uA at tt with
Icp R unchanged, and the crossover sits at 2.0 MHz. A first try at this current was withdrawn
because the settling run then ended at -48 ps at tt and -92.5 ps at ss: the pump's net charge
near balance moved with vctrl by tens of picoseconds of skew. The redesigned pump balances within
6 ps at every corner and control voltage (section Pump balance below), and the settling run at
tt now ends at -4.9 ps.

Results
-------

Every figure below is from the model fitted to the schematic with estimated wire loads, by
``python -m phasering.benches.model --corner CORNER`` on the 15.4 uA pump (one run a corner, the
fits copied into tests/cases for the control logic's benches).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - smallest phase margin (deg)
     - 57.3
     - 58.3
     - 50.4
     - at least 50
   * - crossover at N = 8, 800 MHz (MHz)
     - 2.00
     - 1.17
     - 2.31
     - 1.6 to 2.4 at tt
   * - closed-loop bandwidth at N = 8, 800 MHz (MHz)
     - 3.49
     - 1.88
     - 3.94
     -
   * - margin at N = 8, 800 MHz (deg)
     - 59.6
     - 61.7
     - 60.0
     -
   * - pump current at that lock point (uA)
     - 15.4
     - 13.1
     - 18.3
     -
   * - ring lag (ns)
     - 8.32
     - 11.6
     - 5.86
     -
   * - cold start to lock (us)
     - 6.92
     - 7.62
     - 5.55
     - at most 8
   * - loss of reference flagged (reference periods)
     - 11.7
     - 11.2
     - 12.0
     - at most 16
   * - relock (us)
     - 0.89
     - 1.12
     - 0.79
     - at most 5

The cold-start and loss-of-reference figures come from the control logic's cases on the same
fit. In all three runs no lane pulse was shorter than 0.35 T and all four lanes stayed parked.

The smallest margin at ff (50.4 deg) is at N = 8 in band 7 with vctrl at 0.5 V, where the gain
is lowest and the crossover falls toward the filter zero. It meets the row by 0.4 deg only, so a
drawn ring whose Kvco/f falls further at the bottom of a band will need the pump or the filter
zero moved. Cold start at ss (7.62 us) leaves 0.38 us of the 8 us row, most of it spent in the
bias settling and the 64-cycle counts of the band search.

The tables give, for every N and every band that holds N x 100 MHz inside 0.5 to 1.2 V, the
margin, crossover and closed-loop bandwidth at the lock point and the margin and crossover at
both ends of the range, as the bench printed them.

tt::


    N band vlock_V  kvco/f_1/V  icp_uA   pm_lock fc_lock bw_lock   pm_0.5V fc_0.5V   pm_1.2V fc_1.2V
    5    2   0.583        0.98   15.40      60.8    1.70    2.84      61.3    1.30      59.4    2.04
    5    3   0.671        1.08   15.40      60.2    1.87    3.20      61.0    1.19      59.7    1.97
    5    4   0.748        1.29   15.40      58.5    2.21    3.98      60.9    1.15      60.3    1.84
    5    5   0.803        1.26   15.40      58.8    2.15    3.84      60.5    1.08      60.6    1.76
    5    6   0.862        1.14   15.40      59.8    1.96    3.41      59.3    0.94      60.9    1.69
    5    7   0.915        1.09   15.39      60.1    1.88    3.22      59.5    0.95      61.0    1.64
    6    0   0.531        0.83   15.40      61.3    1.46    2.36      61.3    1.30      60.2    1.88
    6    1   0.654        1.05   15.40      60.4    1.81    3.08      61.1    1.22      60.4    1.81
    6    2   0.749        1.26   15.40      58.7    2.16    3.87      60.6    1.10      60.7    1.72
    6    3   0.819        1.20   15.40      59.3    2.06    3.64      60.0    1.01      60.9    1.66
    6    4   0.901        1.08   15.40      60.2    1.87    3.21      59.7    0.98      61.2    1.55
    6    5   0.966        1.01   15.39      60.6    1.76    2.95      59.1    0.92      61.3    1.48
    6    6   1.039        0.89   15.38      61.2    1.56    2.55      57.5    0.80      61.3    1.42
    6    7   1.107        0.82   15.37      61.3    1.45    2.32      57.7    0.81      61.3    1.38
    7    0   0.692        1.09   15.40      60.1    1.89    3.25      60.8    1.13      61.0    1.63
    7    1   0.786        1.23   15.40      59.1    2.10    3.73      60.4    1.06      61.1    1.57
    7    2   0.880        1.06   15.40      60.3    1.84    3.13      59.6    0.96      61.3    1.49
    7    3   0.963        0.98   15.39      60.8    1.70    2.85      58.7    0.89      61.3    1.44
    7    4   1.060        0.84   15.38      61.3    1.48    2.38      58.3    0.86      61.3    1.35
    7    5   1.144        0.76   15.36      61.3    1.34    2.11      57.6    0.81      61.2    1.29
    8    0   0.804        1.16   15.40      59.6    2.00    3.49      60.0    1.01      61.3    1.44
    8    1   0.907        1.01   15.39      60.6    1.76    2.95      59.4    0.94      61.3    1.39
    8    2   1.017        0.86   15.38      61.2    1.51    2.45      58.3    0.85      61.3    1.32
    8    3   1.118        0.76   15.36      61.3    1.35    2.13      57.3    0.79      61.2    1.27

ss::

    N band vlock_V  kvco/f_1/V  icp_uA   pm_lock fc_lock bw_lock   pm_0.5V fc_0.5V   pm_1.2V fc_1.2V
    5    1   0.576        0.86   13.16      60.2    1.51    2.60      61.2    1.31      61.1    1.33
    5    2   0.708        1.01   13.17      58.4    1.75    3.15      61.6    1.18      61.4    1.25
    5    3   0.797        1.02   13.16      58.3    1.77    3.19      61.8    1.10      61.5    1.23
    5    4   0.901        0.89   13.15      59.9    1.55    2.70      61.7    0.99      61.7    1.13
    5    5   0.986        0.79   13.14      60.8    1.39    2.34      61.7    0.99      61.8    1.08
    5    6   1.088        0.67   13.10      61.6    1.19    1.92      61.6    0.93      61.8    1.07
    5    7   1.182        0.59   13.02      61.8    1.05    1.66      61.3    0.87      61.8    1.03
    6    0   0.645        0.87   13.17      60.1    1.52    2.62      61.6    1.21      61.7    1.15
    6    1   0.772        0.99   13.17      58.7    1.72    3.07      61.8    1.11      61.7    1.12
    6    2   0.896        0.85   13.15      60.3    1.48    2.54      61.7    0.99      61.8    1.06
    6    3   1.009        0.72   13.13      61.3    1.28    2.10      61.6    0.93      61.8    1.04
    6    4   1.155        0.56   13.05      61.7    1.01    1.59      61.1    0.84      61.6    0.95
    7    0   0.811        0.90   13.16      59.7    1.58    2.75      61.8    1.05      61.7    1.00
    7    1   0.950        0.76   13.14      61.1    1.34    2.23      61.7    0.96      61.7    0.98
    7    2   1.115        0.57   13.08      61.8    1.03    1.62      61.2    0.86      61.5    0.92
    8    0   0.986        0.65   13.14      61.7    1.17    1.88      61.5    0.93      61.3    0.88
    8    1   1.167        0.50   13.04      61.5    0.91    1.40      61.2    0.85      61.2    0.86

ff::

    N band vlock_V  kvco/f_1/V  icp_uA   pm_lock fc_lock bw_lock   pm_0.5V fc_0.5V   pm_1.2V fc_1.2V
    5    4   0.578        1.02   18.32      60.7    1.80    2.89      58.7    1.24      58.9    2.63
    5    5   0.639        1.14   18.32      60.6    2.01    3.30      58.0    1.16      59.2    2.54
    5    6   0.694        1.31   18.32      60.0    2.28    3.87      57.3    1.09      59.6    2.42
    5    7   0.733        1.48   18.32      59.2    2.55    4.48      56.9    1.07      59.8    2.35
    6    2   0.591        1.03   18.32      60.7    1.83    2.95      58.7    1.24      59.7    2.40
    6    3   0.665        1.15   18.32      60.5    2.02    3.32      57.9    1.15      59.9    2.33
    6    4   0.731        1.45   18.32      59.4    2.50    4.37      56.8    1.06      60.2    2.22
    6    5   0.775        1.49   18.32      59.1    2.57    4.53      56.0    0.99      60.3    2.14
    6    6   0.820        1.40   18.32      59.6    2.42    4.18      55.1    0.94      60.5    2.05
    6    7   0.861        1.27   18.32      60.2    2.21    3.72      54.7    0.92      60.6    1.99
    7    0   0.540        0.86   18.32      60.3    1.55    2.42      59.0    1.27      60.1    2.27
    7    1   0.643        1.09   18.32      60.6    1.93    3.14      57.9    1.15      60.2    2.20
    7    2   0.724        1.38   18.32      59.7    2.40    4.13      57.2    1.08      60.5    2.08
    7    3   0.778        1.45   18.32      59.4    2.50    4.38      56.1    1.01      60.5    2.02
    7    4   0.839        1.29   18.32      60.1    2.25    3.82      54.9    0.93      60.6    1.93
    7    5   0.890        1.22   18.32      60.4    2.13    3.55      53.9    0.88      60.7    1.86
    7    6   0.943        1.16   18.32      60.5    2.04    3.36      52.9    0.83      60.7    1.77
    7    7   0.991        1.08   18.31      60.6    1.91    3.10      52.5    0.81      60.6    1.72
    8    0   0.673        1.09   18.32      60.6    1.93    3.13      57.7    1.13      60.6    2.00
    8    1   0.750        1.41   18.32      59.5    2.45    4.25      56.5    1.03      60.6    1.94
    8    2   0.819        1.33   18.32      59.9    2.31    3.94      55.6    0.97      60.7    1.84
    8    3   0.880        1.20   18.32      60.4    2.10    3.48      54.4    0.90      60.7    1.78
    8    4   0.950        1.12   18.32      60.6    1.96    3.21      53.0    0.83      60.6    1.70
    8    5   1.008        1.03   18.31      60.7    1.82    2.92      51.9    0.79      60.5    1.64
    8    6   1.071        0.94   18.30      60.6    1.67    2.65      50.9    0.75      60.4    1.57
    8    7   1.129        0.88   18.30      60.4    1.57    2.47      50.4    0.73      60.2    1.53


Pump balance
------------

Near lock the detector and pump decide the static phase offset, and a pump whose charge per
period does not follow the skew would act as a dead zone. The pump balance bench
(``python -m phasering.benches.pump --corner CORNER``) checks both on the schematic. The detector
drives the pump through the loop's wire loads, the pump's output is held by a source at 0.5,
0.85 and 1.2 V, and fb is skewed against the reference by -200 ps, by -80 to +80 ps (5 ps steps
within 40 ps of zero, 10 ps beyond) and by +200 ps. Each skew runs two reference periods, and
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
