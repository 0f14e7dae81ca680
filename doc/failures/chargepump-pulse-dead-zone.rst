Pump: charge per pulse does not follow the pulse width near balance
===================================================================

In the whole-deck settling run at tt (N = 8) the ring moved fb about 20 ps earlier three times,
and the loop never pulled the error back. Zero net pump charge held with the dn pulse 8 ps,
30 ps and 62 ps longer than the up pulse at the same vctrl, which looked like a soft dead zone
tens of picoseconds wide. The error walked out of the 50 ps lock window and the run ended with no
cycle in lock.

What the pump balance bench found
---------------------------------

The pump balance bench drives the detector into the pump with out held at 0.5, 0.85 and 1.2 V
and finds the fb skew of zero net charge per period. On the 30.7 uA pump it found no dead zone.
The charge followed the skew everywhere between -80 and +80 ps, with a local slope within 20 % of
the pump current at tt and ss. What it did find is an offset that moves with vctrl.

.. list-table:: 30.7 uA pump with 16/0.35 PMOS switches
   :header-rows: 1

   * - Corner
     - zero charge at 0.5 V (ps)
     - at 0.85 V (ps)
     - at 1.2 V (ps)
     - gain error (%)
   * - tt
     - +34.0
     - -28.8
     - -41.8
     - 20.4
   * - ss
     - +29.6
     - -51.6
     - -71.4
     - 19.9
   * - ff
     - +29.3
     - -14.3
     - -19.0
     - 44.4

Cause
-----

Three things in the steering added up.

- The 16/0.35 PMOS switches load up and upb with about 50 fF each, and their channel charge
  grows with vctrl. With ref and fb aligned the detector's up pulse shrank from 249 ps at
  0.5 V to 162 ps at 1.2 V (tt) while dn stayed at 253 ps. The widths measured on up and dn
  therefore do not show what the switches conduct, which is why the settling record read a dead
  zone into them.
- The PMOS switches conduct from a common node only about 0.2 V above out, so at the gate
  crossing both are off and the up current needs about 100 ps to build up. Driven with ideal
  60 ps edges at tt, a 250 ps up pulse gave 5.7 fC at 0.5 V against 7.7 fC for the current,
  and the charge grew by only 24 uA times the added width.
- The hold switches sat in series with the out path alone, so the common nodes moved each time
  the current was steered between out and dummy.

Two redesigns that kept the switches between the cascodes and out, or put them at the rails
under separate output cascodes, are described in the notes on the pump steering node following
the detector's edges and on the pump output cascode tail.

Fix
---

The pump now runs at 15.4 uA (3:2 mirror). Its steering switches are 1/0.35 PMOS and 1/0.15
NMOS, and the hold and preset switches open the current's path ahead of the steering, so out
and dummy see identical switches. Each switch pair is driven by its own skewed inverters: fast
rising edges for the NMOS pair and fast falling ones for the PMOS pair. The incoming switch is
then on before the outgoing one turns off, the common node stays put, and the charge of a pulse
no longer depends on vctrl or on how slowly the detector's edges settle. The pump cascodes were
narrowed to keep the steering nodes light.

.. list-table:: 15.4 uA pump as built
   :header-rows: 1

   * - Corner
     - zero charge at 0.5 V (ps)
     - at 0.85 V (ps)
     - at 1.2 V (ps)
     - gain error (%)
   * - tt
     - -0.3
     - -2.2
     - +1.2
     - 8.3
   * - ss
     - -1.9
     - -2.5
     - +5.7
     - 9.6
   * - ff
     - +0.3
     - -1.5
     - +0.2
     - 10.2

The steady currents stay within 1.0 % of each other over 0.5 to 1.2 V at tt and 2.7 % at ss,
where the up current falls at 1.2 V, and Icp R stays at 112 mV (tt) and 114 mV (ss).

In the settling run with the new pump (bench loop, schematic with the ring and divider as fitted
stand-ins) the loop at tt held the last 151 of 301 cycles in lock and ended at -4.9 ps. At ss the
preset band runs 10 % slow at vmid, the loop slipped cycles twice during pull-in and held the last
31 cycles, ending at +22 ps while still settling. The bench then stopped with an error because
the model's response lost a cycle in the same pull-in, so that run gave no model agreement.

Runs: ``python -m phasering.benches.pump --corner CORNER`` at tt, ss and ff before and after the
change, benches/chargepump.sp at tt, ss and ff, and ``signoff sim signoff/pll.toml loop`` at tt
and ss (all schematic). The whole-deck settling run (make loop) has not been rerun with the new
pump.
