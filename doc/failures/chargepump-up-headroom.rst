Up source out of headroom at 1.2 V with the resistors low
=========================================================

At ss, 125 C and 1.71 V with the kit's resistors and capacitors low, the pump balance bench gave
31.23 ps at vctrl 1.2 V against the pump_balance row's 10 ps (``python -m
phasering.benches.pump --corner ss_rc_low``, commit a439845, schematic). The up current fell to
21.29 uA at 1.2 V against a down current of 24.14 uA, a mismatch of 12.5 % where the loop plan
allows 5 %. At ff, 125 C and 1.71 V the mismatch was 5.1 % and the balance 9.04 ps, and at ss
itself 4.7 % and 8.57 ps.

The pump current follows 1/R of res_high_po, so with the resistors low it is 24 uA instead of
17.6 uA at ss, and the supply leaves 0.51 V above out = 1.2 V for the up path. An operating
point of the pump with up on (a copy of the chargepump bench's static part) split it as below.

.. list-table::
   :header-rows: 1

   * - ss_rc_low, out = 1.2 V
     - Before (V)
     - After (V)
   * - four source units
     - 0.158
     - 0.199
   * - cascode MP6
     - 0.086
     - 0.144
   * - park switch MP8
     - 0.079
     - 0.029
   * - up switch MP7
     - 0.187
     - 0.138
   * - up current (uA)
     - 21.29
     - 23.18

At tt, where the up current holds within 1.3 % up to 1.2 V, the units keep 0.217 V and the
cascode 0.176 V. At ss_rc_low the two switches in series took 0.27 V of the 0.51 V and left
both in triode. MP8 only opens the path on hold or preset, so its gate is
static in operation and its width costs no switching charge. MP7 and its dummy-side twin MP9 do
switch, and their charge must stay small.

We widened MP8 from 2 to 6 um and MP7 and MP9 from 1 to 1.5 um. Widening MP8 alone left the
up current at 22.38 uA (7.6 % low), and MP7 and MP9 at 2 um gave the same balance as at 1.5 um
(6.23 against 6.07 ps at ss_rc_low). The preset path does not pass these switches, and the
preset bench gave the same figures to 0.01 mV at every corner.

Pump balance bench, worst balance (ps) and gain error (%) over vctrl 0.5, 0.85 and 1.2 V, before
(tt, ss and ff from the clean-clone CI run of 5bf283f, the crossings by hand at a439845) and
after (by hand on the mended pump):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - -2.36, 8.4
     - -3.46, 7.1
   * - ss
     - +8.57, 9.1
     - -4.51, 9.0
   * - ff
     - -1.37, 10.3
     - -1.53, 9.4
   * - ss_cold
     - -5.57, 7.8
     - -7.50, 6.2
   * - ff_hot
     - +9.04, 7.6
     - -6.17, 7.5
   * - ss_rc_low
     - +31.23, 10.4
     - +6.07, 9.1
   * - ff_rc_high
     - -1.53, 10.3
     - -1.49, 10.2

The wider switches cost spur. The spur bench at ff on the extracted ring gave -103.46 dBc
before and -94.30 dBc after, with the vctrl ripple at the reference frequency up from 3.30 to
9.45 uV, still 59 dB inside the row's -35 dBc. tt and ss give no spur figure while the
extracted ring does not reach 800 MHz there. At ff the model bench (by hand, extracted ring)
moved from 56.70 to 56.72 deg of phase margin, 1.960 to 1.961 MHz of crossover and 5.795 to
5.805 us of cold lock, and the inlock bench kept 0 count errors, 0 wrong corrections and the
lock window set, with 13.982 mW and a model error of 1.35 % against 1.11 %. The loop bench was
not rerun.

tests/test_crossings.py keeps the case. It runs the static pump at ss_rc_low, ff_hot and ss and
holds up against down within 5 % at 0.5, 0.85 and 1.2 V. Before the change it failed at
ss_rc_low and ff_hot.
