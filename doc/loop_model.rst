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

The ring follows a vctrl step with a time constant of 9.35 ns at tt, because its starving
references settle slowly behind the stages' gate load. With the 30.7 uA pump this lag and the
wide bands give a 3.72 MHz crossover and 43.1 deg as the smallest margin at tt, so the phase
margin row is not met with the pump as it stands.

We tried a 3:2 pump mirror, which gives 15.4 uA with Icp R unchanged and up and down currents
matched within 0.7% over 0.5 to 1.2 V (benches/chargepump.sp, schematic). The model then met
the margin at every corner (table below). The settling run did not hold with it. A smaller pump
turns the same residual charge per cycle into a larger static phase offset: the settling run
ended at -48 ps at tt and at -92.5 ps at ss, outside the 50 ps lock window, and the inlock bench
at ss drove one offset the wrong way. Both rows were met at 30.7 uA, so the pump is back at 3:1.
The residual charge comes from the pump's pulsed response near balance (see the whole-deck
settling record), and the current can only be halved once that is mended.

Results
-------

Every figure below is from the model fitted to the schematic with estimated wire loads, by
``python -m phasering.benches.model --corner CORNER`` with the 3:2 pump that was tried and
withdrawn. The tt run recorded the
ring lag over 22 ns after the step. At ss the lag (11.6 ns) needed a longer record, so the bench
now records 42 ns after the step, and ss and ff were run that way. tt has not been rerun since.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - smallest phase margin (deg)
     - 57.0
     - 58.3
     - 50.4
     - at least 50
   * - crossover at N = 8, 800 MHz (MHz)
     - 1.99
     - 1.16
     - 2.31
     - 1.6 to 2.4 at tt
   * - closed-loop bandwidth at N = 8, 800 MHz (MHz)
     - 3.52
     - 1.87
     - 3.94
     -
   * - margin at N = 8, 800 MHz (deg)
     - 58.9
     - 61.6
     - 59.9
     -
   * - pump current at that lock point (uA)
     - 15.4
     - 13.1
     - 18.3
     -
   * - ring lag (ns)
     - 9.35
     - 11.6
     - 5.86
     -
   * - cold start to lock (us)
     - 7.02
     - 7.65
     - 5.49
     - at most 8
   * - loss of reference flagged (reference periods)
     - 11.6
     - 11.2
     - 12.0
     - at most 16
   * - relock (us)
     - 0.89
     - 1.10
     - 0.79
     - at most 5

The cold-start and loss-of-reference figures come from the control logic's cases on the same
fit. In all three runs no lane pulse was shorter than 0.35 T and all four lanes stayed parked.

The smallest margin at ff (50.4 deg) is at N = 8 in band 7 with vctrl at 0.5 V, where the gain
is lowest and the crossover falls toward the filter zero. It meets the row by 0.4 deg only.

The tables give, for every N and every band that holds N x 100 MHz inside 0.5 to 1.2 V, the
margin, crossover and bandwidth at the lock point and the margin at both ends of the range.

.. list-table:: tt
   :header-rows: 1

   * - N
     - band
     - vctrl (V)
     - margin at lock (deg)
     - crossover (MHz)
     - bandwidth (MHz)
     - margin at 0.5 V
     - margin at 1.2 V
   * - 5
     - 2
     - 0.583
     - 60.2
     - 1.70
     - 2.87
     - 60.8
     - 58.6
   * - 5
     - 3
     - 0.671
     - 59.5
     - 1.86
     - 3.23
     - 60.5
     - 59.0
   * - 5
     - 4
     - 0.748
     - 57.7
     - 2.20
     - 4.01
     - 60.4
     - 59.6
   * - 5
     - 5
     - 0.803
     - 58.0
     - 2.14
     - 3.88
     - 60.1
     - 60.0
   * - 5
     - 6
     - 0.862
     - 59.1
     - 1.96
     - 3.44
     - 59.0
     - 60.2
   * - 5
     - 7
     - 0.915
     - 59.5
     - 1.87
     - 3.25
     - 59.1
     - 60.4
   * - 6
     - 0
     - 0.531
     - 60.7
     - 1.46
     - 2.37
     - 60.8
     - 59.5
   * - 6
     - 1
     - 0.654
     - 59.8
     - 1.81
     - 3.10
     - 60.6
     - 59.7
   * - 6
     - 2
     - 0.749
     - 58.0
     - 2.16
     - 3.90
     - 60.2
     - 60.1
   * - 6
     - 3
     - 0.819
     - 58.5
     - 2.06
     - 3.67
     - 59.6
     - 60.3
   * - 6
     - 4
     - 0.901
     - 59.5
     - 1.87
     - 3.24
     - 59.3
     - 60.6
   * - 6
     - 5
     - 0.966
     - 60.0
     - 1.75
     - 2.98
     - 58.8
     - 60.7
   * - 6
     - 6
     - 1.039
     - 60.6
     - 1.56
     - 2.58
     - 57.2
     - 60.8
   * - 6
     - 7
     - 1.107
     - 60.8
     - 1.44
     - 2.34
     - 57.4
     - 60.8
   * - 7
     - 0
     - 0.692
     - 59.4
     - 1.88
     - 3.28
     - 60.3
     - 60.4
   * - 7
     - 1
     - 0.786
     - 58.3
     - 2.09
     - 3.76
     - 59.9
     - 60.5
   * - 7
     - 2
     - 0.880
     - 59.7
     - 1.83
     - 3.16
     - 59.2
     - 60.7
   * - 7
     - 3
     - 0.963
     - 60.2
     - 1.70
     - 2.87
     - 58.4
     - 60.8
   * - 7
     - 4
     - 1.060
     - 60.7
     - 1.47
     - 2.40
     - 58.0
     - 60.8
   * - 7
     - 5
     - 1.144
     - 60.8
     - 1.34
     - 2.13
     - 57.2
     - 60.7
   * - 8
     - 0
     - 0.804
     - 58.9
     - 1.99
     - 3.52
     - 59.6
     - 60.8
   * - 8
     - 1
     - 0.907
     - 60.0
     - 1.75
     - 2.98
     - 59.0
     - 60.8
   * - 8
     - 2
     - 1.017
     - 60.7
     - 1.51
     - 2.48
     - 57.9
     - 60.8
   * - 8
     - 3
     - 1.118
     - 60.8
     - 1.34
     - 2.15
     - 57.0
     - 60.7

.. list-table:: ss
   :header-rows: 1

   * - N
     - band
     - vctrl (V)
     - margin at lock (deg)
     - crossover (MHz)
     - bandwidth (MHz)
     - margin at 0.5 V
     - margin at 1.2 V
   * - 5
     - 1
     - 0.576
     - 60.2
     - 1.50
     - 2.58
     - 61.2
     - 61.0
   * - 5
     - 2
     - 0.708
     - 58.5
     - 1.74
     - 3.13
     - 61.6
     - 61.4
   * - 5
     - 3
     - 0.797
     - 58.3
     - 1.76
     - 3.17
     - 61.7
     - 61.5
   * - 5
     - 4
     - 0.901
     - 59.9
     - 1.55
     - 2.69
     - 61.7
     - 61.7
   * - 5
     - 5
     - 0.986
     - 60.8
     - 1.39
     - 2.34
     - 61.7
     - 61.7
   * - 5
     - 6
     - 1.088
     - 61.6
     - 1.18
     - 1.92
     - 61.5
     - 61.8
   * - 5
     - 7
     - 1.182
     - 61.8
     - 1.05
     - 1.66
     - 61.2
     - 61.7
   * - 6
     - 0
     - 0.645
     - 60.1
     - 1.51
     - 2.61
     - 61.5
     - 61.7
   * - 6
     - 1
     - 0.772
     - 58.7
     - 1.71
     - 3.05
     - 61.7
     - 61.7
   * - 6
     - 2
     - 0.896
     - 60.3
     - 1.47
     - 2.53
     - 61.7
     - 61.8
   * - 6
     - 3
     - 1.009
     - 61.3
     - 1.27
     - 2.09
     - 61.5
     - 61.7
   * - 6
     - 4
     - 1.155
     - 61.7
     - 1.01
     - 1.59
     - 61.0
     - 61.6
   * - 7
     - 0
     - 0.811
     - 59.7
     - 1.57
     - 2.73
     - 61.7
     - 61.7
   * - 7
     - 1
     - 0.950
     - 61.1
     - 1.33
     - 2.22
     - 61.6
     - 61.7
   * - 7
     - 2
     - 1.115
     - 61.7
     - 1.03
     - 1.62
     - 61.2
     - 61.5
   * - 8
     - 0
     - 0.986
     - 61.6
     - 1.16
     - 1.87
     - 61.5
     - 61.3
   * - 8
     - 1
     - 1.167
     - 61.5
     - 0.91
     - 1.40
     - 61.1
     - 61.2

.. list-table:: ff
   :header-rows: 1

   * - N
     - band
     - vctrl (V)
     - margin at lock (deg)
     - crossover (MHz)
     - bandwidth (MHz)
     - margin at 0.5 V
     - margin at 1.2 V
   * - 5
     - 4
     - 0.578
     - 60.6
     - 1.80
     - 2.89
     - 58.6
     - 58.9
   * - 5
     - 5
     - 0.639
     - 60.5
     - 2.00
     - 3.29
     - 58.0
     - 59.2
   * - 5
     - 6
     - 0.694
     - 60.0
     - 2.27
     - 3.87
     - 57.2
     - 59.6
   * - 5
     - 7
     - 0.733
     - 59.2
     - 2.55
     - 4.48
     - 56.9
     - 59.8
   * - 6
     - 2
     - 0.591
     - 60.6
     - 1.83
     - 2.94
     - 58.7
     - 59.7
   * - 6
     - 3
     - 0.665
     - 60.5
     - 2.01
     - 3.31
     - 57.8
     - 59.9
   * - 6
     - 4
     - 0.731
     - 59.3
     - 2.50
     - 4.37
     - 56.8
     - 60.1
   * - 6
     - 5
     - 0.775
     - 59.1
     - 2.56
     - 4.52
     - 55.9
     - 60.3
   * - 6
     - 6
     - 0.820
     - 59.6
     - 2.41
     - 4.17
     - 55.0
     - 60.5
   * - 6
     - 7
     - 0.861
     - 60.2
     - 2.20
     - 3.71
     - 54.6
     - 60.6
   * - 7
     - 0
     - 0.540
     - 60.3
     - 1.54
     - 2.42
     - 58.9
     - 60.0
   * - 7
     - 1
     - 0.643
     - 60.6
     - 1.93
     - 3.14
     - 57.9
     - 60.2
   * - 7
     - 2
     - 0.724
     - 59.7
     - 2.39
     - 4.13
     - 57.1
     - 60.4
   * - 7
     - 3
     - 0.778
     - 59.3
     - 2.50
     - 4.37
     - 56.1
     - 60.5
   * - 7
     - 4
     - 0.839
     - 60.1
     - 2.25
     - 3.81
     - 54.9
     - 60.6
   * - 7
     - 5
     - 0.890
     - 60.3
     - 2.12
     - 3.54
     - 53.9
     - 60.6
   * - 7
     - 6
     - 0.943
     - 60.5
     - 2.03
     - 3.36
     - 52.9
     - 60.6
   * - 7
     - 7
     - 0.991
     - 60.6
     - 1.91
     - 3.10
     - 52.4
     - 60.6
   * - 8
     - 0
     - 0.673
     - 60.6
     - 1.92
     - 3.13
     - 57.7
     - 60.5
   * - 8
     - 1
     - 0.750
     - 59.5
     - 2.44
     - 4.24
     - 56.4
     - 60.6
   * - 8
     - 2
     - 0.819
     - 59.9
     - 2.31
     - 3.94
     - 55.5
     - 60.6
   * - 8
     - 3
     - 0.880
     - 60.4
     - 2.09
     - 3.48
     - 54.4
     - 60.6
   * - 8
     - 4
     - 0.950
     - 60.6
     - 1.96
     - 3.21
     - 53.0
     - 60.6
   * - 8
     - 5
     - 1.008
     - 60.6
     - 1.81
     - 2.91
     - 51.9
     - 60.5
   * - 8
     - 6
     - 1.071
     - 60.5
     - 1.67
     - 2.65
     - 50.8
     - 60.3
   * - 8
     - 7
     - 1.129
     - 60.3
     - 1.57
     - 2.47
     - 50.4
     - 60.2
