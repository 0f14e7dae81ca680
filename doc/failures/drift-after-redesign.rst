Ring: band drift over temperature and supply after the redesign
===============================================================

The drift bench picks a band at vmid at one end of the temperature and supply range
(-40 C at 1.71 V, or 125 C at 1.89 V) and checks that 500 and 800 MHz stay inside that band's
control range at the other end. The first-cut ring held it with 15.6, 3.3 and 12.6 % to spare at
tt, ss and ff. The redesigned ring misses it.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
   * - 800 MHz picked hot, range cold
     - -4.4 % (band 3, 418 to 765 MHz cold)
     - -12.0 % (band 2, 388 to 704 MHz cold)
     - -6.2 % (band 6, 404 to 750 MHz cold)
   * - 500 MHz picked cold, range hot
     - +2.8 %
     - +2.1 %
     - -6.0 % (band 7, 532 to 894 MHz hot)

The figures come from the whole CI run of commit ac2859d. In the earlier run of commit 825ad1c
the bench's runs had been shortened to 32 and 36 ns, too short for the slowest band near 200 MHz
at ss, and they are back at 40 and 48 ns.

Two causes were found. At band 5 and vctrl 0.85 V at tt, the first-cut ring ran 1.29 times
faster at 125 C, 1.89 V than at -40 C, 1.71 V, and the redesigned ring with an lvt starving pfet
1.40 times. The V2I's current rises less from cold to hot than before (1.11 to 1.14 times against
1.21 to 1.29), so the redesigned stage itself speeds up with temperature at a fixed current. With
the standard-threshold pfet the ring is slow at -40 C, 1.71 V as well, because the pfet's
threshold reaches 1.1 V there: vbp falls to 0.20 V and the V2I's copy nfet leaves saturation, so
the pull-up current falls about 13% below the pull-down's.

Attempts, each a scratch variant of the netlist run in the drift bench at tt and ss by hand:

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss
   * - lvt starving pfet 40 um by 0.8 um and its diode
     - -4.4 % (800 MHz picked cold)
     - not run
   * - as above, V2I fixed share at 0.6 of its size
     - +0.7 % on the cases picked cold (the cases picked hot were not run)
     - +12.2 % on the cases picked cold
   * - lvt pfet, the V2I mirror at 0.7 um for less supply gain
     - +1.7 %
     - -6.1 %
   * - lvt pfet, mirror at 0.7 um, fixed share at 0.8
     - -5.4 %
     - +1.7 %

No attempt met both corners, and the lvt pfet gave two of 20 spacing samples that had not settled
within the spacing bench's fit (0.31 ps of drift against 0.3 ps). The netlist keeps the
standard-threshold pfet, which meets the spacing row, and the row stays open. A fix needs a V2I
whose current falls with temperature by about 10% at a fixed vctrl and a pfet with headroom at
-40 C, 1.71 V. With the drift as it is, a temperature change from one end of the range to the
other after calibration can leave the lock point outside the band's control range. The loop then
loses lock, the control logic parks the lanes and sets lol, and it waits for lock again without a
new band search, which only a write of N or of the band override starts.
