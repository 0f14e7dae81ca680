Net charge with equal up and dn pulses
======================================

With 4 um PMOS and 2 um NMOS steering switches, equal 300 ps up and dn pulses left -1.19 fC
on the filter each cycle at tt. Up alone delivered 6.8 fC and dn alone 8.0 fC, against 9.2 fC
for 30.7 uA over 300 ps.

The PMOS switches conduct from a source near out + 0.5 V, so they turned on later and off
earlier than the NMOS switches on the same 100 ps edges.

Widening the PMOS switches to 16 um and narrowing the NMOS switches to 1 um brought the net
charge to +0.05 fC at tt and within 0.6 fC at ss, ff and both crossings.

Run: benches/chargepump.sp, pulse part, all five corners (schematic).
