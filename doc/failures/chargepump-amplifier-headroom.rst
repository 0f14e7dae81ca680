Follower gain lost at ff, 125 C and 1.71 V
==========================================

The first follower was a rail-to-rail folded cascode with a low-threshold PMOS output. At ff,
125 C and 1.71 V its gain fell to 48 dB, its offset rose to 4 to 6 mV, and a preset step from
0.3 V to 1.2 V took 170 ns.

pfet_01v8_lvt has a threshold near 0.04 V at that crossing, so the output PMOS gate rose to
1.45 V and left the PMOS folding source and its cascode 40 to 60 mV of Vsd between them.

We removed the PMOS cascodes, so the NMOS pair folds straight into the class AB nodes, and gave
the output PMOS 0.5 um length. At the crossing a preset from 0.3 V now settles in 56 ns to vmid
and 58 ns to vhi. It still misses there: the preset to vlo ends 10.9 mV from the level, and with
60 uA drawn from out the error is 16 mV. Preset drive is held at tt, ss and ff, so this crossing
figure is listed with the pump's results.

Run: benches/chargepump.sp, preset parts, ff at 125 C and 1.71 V with res and cap low
(schematic).
