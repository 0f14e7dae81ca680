Pump: charge per pulse does not follow the pulse width near balance
===================================================================

In the whole-deck settling run at tt (N = 8) the ring moved fb about 20 ps earlier three times,
and the loop never pulled the error back. Zero net pump charge held with the dn pulse 8 ps,
30 ps and 62 ps longer than the up pulse at the same vctrl, so the pump's charge per cycle
barely changes with the width difference in that range. The switch charge and the amplifier's
recovery after each pulse outweigh the current times the width difference, and the pump acts
as if it had a soft dead zone tens of picoseconds wide. The error walked out of the 50 ps lock
window and the run ended with no cycle in lock.

The fix is not made yet. The up and down paths must deliver charge in proportion to their widths
down to a few picoseconds of difference, for example by balancing the switch charge of the two
sides and holding the dummy branch closer to vctrl during each pulse. The case stays on the
pending list as loop-pump-dead-zone.

Run: make loop CORNER=tt N=8 on the whole transistor deck (schematic), pulse widths from its
waveforms by the script's --reuse measurement.
