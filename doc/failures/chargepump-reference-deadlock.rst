Pump reference input with a zero-current state
==============================================

The pump's first reference input was a diode-connected unit with its cascode gates biased from
a branch that the PMOS mirror fed. In benches/bias.sp at tt, from the supply ramp and from en,
ibias_cp settled at 0.3 nA and the pump never carried current. The operating points of
benches/chargepump.sp had found the running state and hid it.

The NMOS cascode gates needed current from the PMOS mirror, and the PMOS mirror needed current
through those same cascodes, so the loop also held at zero.

ibias now enters above a 19 kOhm resistor. Its upper end is the gate of every NMOS cascode and
its lower end the gate of the reference unit, which the cascode ties to its own drain. The
input biases itself from ibias alone, each copy and the reference unit sit near 0.2 V of Vds,
and one 10 uA bias branch was removed. An earlier version with a plain diode as the reference
had left the pump 6% below three times ibias_cp at every corner, because the diode sat at
Vds = Vgs while the copies sat at 0.2 V.

Run: benches/bias.sp, tt, both the supply ramp and the en edge (schematic).
