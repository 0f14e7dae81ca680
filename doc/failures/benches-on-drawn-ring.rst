Benches on the drawn ring
=========================

Putting the drawn ring's layout into pll.toml made every bench that holds the ring simulate its
extraction. The extracted ring runs at about 0.52 of the schematic, and the first runs on it
(``signoff sim signoff/pll.toml BENCH --corner tt`` at commit ca119a7, then the clean-clone CI
run of commit 8234c13) failed in ways that said nothing about the PLL.

What failed
-----------

- Run lengths. The loop and inlock benches' band choice read four periods from 14 ns runs, the
  make loop band choice eight periods from 24 ns runs, the spacing probes four rising edges
  from 14 ns, the drift runs two periods after 12 ns from 20 and 26 ns, and the settling fit eight
  periods from 24 ns. Band 7 of the extracted ring runs near 300 MHz at vmid at ss and band 0 near
  280 MHz at 0.4 V, so these benches stopped on "4 rising crossings, need 5" and the like.
- The spur bench took its lock point from the ring's tangent and found 1.435 V at tt, outside the
  0.5 to 1.2 V control range, and printed a spur there (-95.04 dBc) as if the loop could lock.
- make ring with --charlie on the extraction stopped, because the Charlie decks took the ring's
  leaf netlist, which holds no v2i subcircuit once the ring is one flat extraction.
- The 20 spacing samples at tt each ran their long spacing run (about 2.5 minutes) at the secant
  step's 1.234 to 1.271 V before finding the ring at 751 to 760 MHz, 49.7 bench minutes for rows
  that could not be measured.

Cause
-----

The run lengths had been set from the schematic ring's speed, and nothing in the spur bench held
its lock point to the control range. The Charlie decks named the ring's leaf blocks where they
mean one schematic stage.

Fix
---

- Band runs 20 ns, spacing probes 18 ns, drift runs 24 ns at vmid and 32 ns at 0.5 V, and the
  settling fit 36 ns (commits eadd565 and 5bf283f). Each length is set by the slowest point of the
  extracted ring at ss, and each still refuses a reading that starts before the ring settles.
- The spur bench refuses a lock point outside the control range, which it now takes from the one
  constant that the model bench uses (ringruns.LOCK_RANGE).
- The Charlie decks hold the schematic stage, v2i, bias and buffer (stagedelays.STAGE_LEAVES).
- The spacing bench probes a secant step above the control range before its long run and stops
  there when the ring is more than 2 % short, so the tt samples now take 34.5 bench minutes in all
  (clean-clone CI run of commit 420e26b).

The ring bench prints its band figures even where no band reaches a token kick's frequency, so
f_min, f_max and band_overlap stay measured at tt and ss. The rows that need the 800 MHz lock
point stay unmeasured there and are listed in signoff/pending. Their cause is the ring's speed,
which the note on the drawn ring's speed and the note on the stage speed at ss record.
