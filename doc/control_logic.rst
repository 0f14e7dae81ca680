Control logic
=============

The control logic (pll_ctrl, SystemVerilog on sky130_fd_sc_hd) is not built yet. These notes hold
the rules that it must meet at the analog ports as they are now built, so the RTL, its cocotb
bench and the loop model start from the same reading. signoff/pending lists the logic and its
rows.

Ports it drives
---------------

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - band0 to band2 (b0 to b2)
     - Band code, 0 fastest, 7 slowest.
   * - n0, n1
     - N = 5 + 2 n1 + n0.
   * - rst_ring
     - Holds the ring in its starting pattern, the divider with fb low, and every selector at phase 0
       with its lane parked.
   * - cp_hold
     - Parks both pump currents in the dummy branch.
   * - cp_preset0, cp_preset1
     - Preset code: 00 off, 01 vctrl to vmid, 10 to vlo (0.5 V), 11 to vhi (1.2 V). Any code but 00
       also parks the pump currents.
   * - lane_en0 to lane_en3
     - Lane enable, synchronised inside the selector.
   * - lane_step0 to lane_step3
     - Toggle. Each change of level moves the lane by one phase.
   * - lane_dir0 to lane_dir3
     - 1 moves to the later phase (p to p + 1). Set before the toggle and held for at least three
       lane periods after it.

It reads fb (rising edge a fixed delay after the ring clock, high for about half the divided
period) and lockwin (valid for one divided cycle, see below).

Rules
-----

- Sequence: bias settle with rst_ring, cp_hold and preset 01 asserted; band search with vctrl at
  vmid; close; lock; lane enable. The bias block needs up to 0.96 us after en at ss
  (benches/bias.sp, schematic), more than the 64 reference cycles first planned, so the bias step
  must wait at least 100 reference cycles.
- A search that ends at band 0 or 7 counts once more with preset 10 (band 7, slowest) or 11
  (band 0, fastest), and raises calibration failure only if the target still lies beyond that
  count. The pump holds vctrl within 10 mV of the level within 76 ns at every corner (rows
  preset_low and preset_high hold the static error), so four reference cycles of settling
  are enough before that count.
- lockwin is 1 for a cycle only if up was low on the ring edge before fb rose and up and dn were
  both low on the falling ring edge after it. The window is about -1.7 to +1.1 ns at tt, so lock
  needs a small error of either sign.
- During band search, loss of reference is detected with a counter clocked by fb and cleared by
  each reference edge, sized for the slowest fb of any probe band. On a trip the flag is raised and
  the search restarts when the reference returns. A search must never close the loop on a count
  taken while the reference was missing.
- After the loop has closed, loss of reference is the fb-domain detector of the plan: a reference
  toggle sampled on fb's falling edge, eight fb cycles without a change raise the flag, and the
  flag sets cp_hold and lowers every lane_en without waiting for a reference edge.
- rst_ring clears the logic's current-phase codes to 0 and lowers every lane_step, because each
  selector restarts at phase 0 with its step detector cleared.
