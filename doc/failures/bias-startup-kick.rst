Bias start-up kick left on
==========================

The first start-up circuit of the beta multiplier never released. At tt the core ran at about
three times its design current, ibias_cp came out at 60 uA and the reference at 1.17 V instead
of 0.8 V.

The kick node is pulled up by a long PMOS and pulled down by an NMOS whose gate is the core's
NMOS gate. That gate sits near 0.55 V in weak inversion, where a 2/0.5 um pull-down could not
overcome the pull-up, so the kick device kept drawing current from the PMOS mirror gate.

We lengthened the pull-up to 20 um and widened the pull-down to 10 um. The kick node now falls
below 15 mV at tt, ss, ff, ss at -40 C and ff at 125 C and 1.71 V.

Run: operating point of the bias block with NMOS diode loads on its three current outputs, all
five corners (schematic).
