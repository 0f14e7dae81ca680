# invariant-phase-ring

invariant-phase-ring is a nine-phase receive clock IP for a four-lane multi-phase-sampling serial
receiver on SKY130. A charge-pump PLL locks a self-timed ring of nine Muller C-element stages,
holding four tokens and five bubbles, to N x 100 MHz (N = 5 to 8, so 500 to 800 MHz). Because 9 and
4 are coprime the ring gives nine distinct phases spaced T/9, and the Charlie effect keeps them
evenly spread. Four glitch-free selectors hand one phase each to the lanes and move it one phase
at a time.

```
 ref --> pfd --up/dn--> chargepump --+-- vctrl --> ring (v2i + 9 stages) --p0..p8--> buffer x9 --> phase bus q0..q8
          ^             hold, preset  |                ^ band[2:0], rst_ring                                |
          |                       loopfilter                                                               +--> selector x4 --> lane0..3
          +----- fb, lockwin <-- divider /5../8 <-- q0
 bias --> ibias_cp, ibias_amp, ibias_v2i, vlo, vmid, vhi
```

The analog blocks are hand-written SPICE on the kit's devices (spice/, one block a file, the reason
for each size beside the device). The control logic `pll_ctrl` is synthesisable SystemVerilog
(rtl/), simulated in Icarus through cocotb with the loop model as its plant (tb/), and taken
through the kit's OpenROAD flow on sky130_fd_sc_hd by the flow bench. The loop model
(phasering/model/) is a sampled model of detector, pump, filter, ring and divider whose every
figure is measured by block benches at the corner it runs. The ring is drawn (layout/ring.py),
signed off on its own in signoff/ring.toml, and every PLL bench that holds the ring runs on its
extraction. Extracted, the ring reaches 800 MHz only at ff (745.6 MHz at tt and about 615 MHz at ss
in band 0 at 1.2 V), so the PLL's rows at 800 MHz are missed at tt and ss and stand in
signoff/pending. The buffers, selectors and loop blocks are not drawn and run as schematics. The
jitter row is an estimate from the ring's impulse sensitivity and the blocks' device noise, which
the model bench makes at ss once the ring holds every N there (jitter notes).
signoff/pending lists everything still owed.

## Pinout

The analog top `pll` (spice/pll.spice):

| Port | Direction | Meaning |
|---|---|---|
| ref | in | reference, 100 MHz |
| b0, b1, b2 | in | band code, 0 fastest |
| n0, n1 | in | divider ratio, N = 5 + n |
| rst_ring | in | ring, divider and selectors held in reset |
| cp_hold | in | pump currents parked in the dummy branch |
| cp_preset0, cp_preset1 | in | vctrl preset: 00 off, 01 vmid, 10 vlo, 11 vhi |
| lane_en0..3 | in | lane enable; a disabled lane parks low |
| lane_step0..3 | in | lane step, a toggle moves the lane one phase |
| lane_dir0..3 | in | step direction, 1 is the later phase |
| fb | out | divided ring clock, to the control logic |
| lockwin | out | lock window, set while up and dn are both short |
| lane0..3 | out | lane clocks, one of the nine phases each |
| vdd, vss | supply | 1.8 V |

The control logic `pll_ctrl` (rtl/) drives every input of `pll` except ref and reads fb and
lockwin. Its own ports:

| Port | Direction | Meaning |
|---|---|---|
| rst_n | in | asynchronous reset, active low |
| ref_clk | in | reference, 100 MHz |
| fb, lockwin | in | from the analog top; lockwin is sampled on the falling edge of fb |
| reg_write, reg_address[1:0], reg_write_data[7:0] | in | register write, on the rising edge of ref_clk while reg_write is high |
| reg_read_data[7:0] | out | the register at reg_address |
| band[2:0], n[1:0], rst_ring, cp_hold, cp_preset[1:0] | out | to the analog top |
| lane_en[3:0], lane_step[3:0], lane_dir[3:0] | out | to the analog top |
| lock, lor, lol, cal_fail, band_found | out | status, as in the STATUS register |

## Registers

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CONTROL | 0 enable, 2:1 N - 5, 3 band override, 6:4 override band | enable 0, N = 8, no override |
| 1 | TARGETS_LOW | 3:0 lane 0 target phase, 7:4 lane 1 target phase | 0 |
| 2 | TARGETS_HIGH | 3:0 lane 2 target phase, 7:4 lane 3 target phase | 0 |
| 3 | STATUS | 0 lock, 1 lor, 2 lol, 3 cal_fail, 4 band_found, 7:5 band; only bit 2 is written (a one clears lol) | 0 |

A target above 8 is stored as 8. Writing CONTROL with a new N or a new override parks the lanes
and restarts from the band search. Setting enable starts a cold start, and clearing it returns to
reset with the ring held. The control logic notes give the start-up sequence and the timing of
each step.

## Results

Every figure comes from the whole CI run (`bash .ci/run`) on a clean clone of commit 1f504d5,
on the eight-core machine shared with other work, unless the last column names another run. Every bench that holds the ring
runs on the drawn ring's extraction, and the other blocks on their schematics with the wire
estimate (spice/wires.spice), in ngspice 45. Rows marked model come from the loop model fitted to
block runs in the same bench. The extracted ring reaches 800 MHz only at ff, so the rows taken at
the 800 MHz lock point are not measured at tt and ss (--) and stand in signoff/pending. The
column Schematic gives the same rows on the schematic ring with its wire estimate (clean-clone run
of commit dadbcd3). doc/results.rst holds every row.

| Figure | tt | ss | ff | Limit | Schematic tt / ss / ff | Run |
|---|---|---|---|---|---|---|
| slowest band at 0.5 V (MHz) | 250.0 | 220.3 | 314.3 | at most 500 | 342.1 / 300.2 / 424.0 | ring bench |
| fastest band at 1.2 V (MHz) | 745.6 | 614.7 | 934.2 | at least 800 | 1232.4 / 1008.5 / 1551.1 | ring bench |
| phase spacing under mismatch, worst of 20 samples (ps) | -- | | | at most 12 | 11.02 | spacing bench |
| smallest phase margin over N = 5 to 8 and every band (deg, model) | -- | -- | 56.72 | at least 50 | 61.05 / 57.28 / 57.48 | model bench |
| crossover at N = 8, 800 MHz (MHz, model) | -- | -- | 1.961 | 1.6 to 2.4 at tt | 1.961 / 1.259 / 2.475 | model bench |
| cold start to lock (us, control logic on the model) | -- | -- | 5.81 | at most 8 | 5.16 / 5.85 / 6.16 | model bench |
| loss of reference flagged (reference periods) / relock (us) | -- | -- | 11.93 / 1.38 | at most 16 / at most 5 | 11.85 / 11.28 / 12.35 and 1.72 / 1.88 / 1.46 | model bench |
| cycles held in lock, settling run | -- | -- | 133 | at least 20 | 107 / 37 / 158 | loop bench |
| settling run, model against the run (%) | -- | -- | 2.07 | at most 20 | 1.22 / 5.38 / 1.13 | loop bench |
| whole deck in lock: count errors, wrong corrections, lock window clear | -- | -- | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 at every corner | inlock bench |
| whole deck in lock, model against the deck (%) | -- | -- | 1.27 | at most 20 | 0.75 / 0.47 / 1.14 | inlock bench |
| supply power in lock at 800 MHz, four lanes (mW) | not met, by hand (below) | | (14.01) | at most 12 at tt | 10.955 at tt, 12.884 at ff | inlock bench; make loop at tt |
| integrated jitter, 10 kHz to 50 MHz, N = 5 to 8 (ps rms, estimate) | | missed, by hand (below) | | at most 10 at ss | not estimated | make jitter by hand |
| shortest lane pulse, ring-driven, N = 5 and 8 (T) | -- | -- | 0.3812 | at least 0.35 | 0.3977 / 0.4017 / 0.3926 | lanes bench |
| token offset decay near 800 MHz / 500 MHz (ns) | -- / 1.813 | -- / 1.628 | 1.117 / 1.860 | at most 100 | 1.029 / 0.870 / 1.117 and 1.764 / 1.534 / 2.143 | ring bench |
| pump balance, skew of zero net charge (ps) / gain error (%) | -3.46 / 7.1 | -4.51 / 9.0 | -1.53 / 9.4 | within 10 / at most 20 | -2.36 / +8.57 / -1.37 and 8.4 / 9.1 / 10.3 before the pump's up-side switches were widened | pump bench (no ring) |
| reference spur at 800 MHz (dBc) | -- | -- | -94.40 | at most -35 | -104.10 / -102.64 / -108.23 | spur bench: bias, detector, pump and filter on transistors around two stand-ins, the ring as the extracted ring's tangent and lag from a step run of the same bench, and a behavioural divider |
| band drift margin over temperature and supply (%) | -17.74 | -29.19 | -3.56 | at least 0 | -4.42 / -11.98 / -6.19 | drift bench |
| control logic bench: failures, unknowns after reset | 0, 0 | | | 0, 0 | the same | logic bench (no corner) |
| control logic after the flow: route violations, setup / hold slack (ns), cell area (um2) | 0, 0.27 / 0.11, 15064 | | | 0, at least 0 | the same | flow bench (slow and fast Liberty corners) |
| whole transistor deck, make loop N = 8: cycles held in lock | 0 (vctrl 1.557 V, +692 ps, 13.58 mW) | 0 (vctrl 1.518 V, fb slipping) | 124 (ends at -0.4 ps; 14.00 mW; phases 3.10 ps from even) | at least 20 | 108 at tt (commit 614d22f) | make loop at the default chgtol on the extracted ring (loop record, Runs on the extracted ring) |

The figure in parentheses was printed by its bench at a corner that the row does not judge. The
run passed in 35.1 minutes with 182.6 minutes of user CPU time against the budget of 200, and
198.6 bench minutes for both configurations against 180. Five runs at ff stay over 12 minutes,
the longest lanes at 21.2 (pending row ci-bench-time). The clean-clone CI run of 8bfed1e, with the
same benches and circuits, printed the same figure in every row, and the datasheet is generated
from it. Later runs of the same benches missed the time budget: 266.7 user CPU minutes for
8bfed1e and 278.2 for 90f0d7d on eight cores, and for 90f0d7d held to two cores 312.7 user CPU
minutes and 175.6 minutes, against 200 and CI's 120 (results notes, Run time). Against the earlier clean-clone runs of
5bf283f and 420e26b, the figures at ff moved with the pump's wider up-side switches (corner
crossings record), the V2I's Mib in two fingers (note on the V2I and bias noise) and the lanes
bench's 25 ps steps, and no row changed its verdict.

Two rows have no figure from CI and are judged from runs by hand on the extracted ring:

- jitter: missed at ss, 13.92 ps rms at N = 5 against 10 (estimate by hand, make jitter at commit
  7cd1696); not estimated in CI. The same estimate gives 10.40 ps at N = 6 at ss and 11.20 ps at
  N = 8 at ff, most of it from the V2I and bias (jitter notes; note on the V2I and bias noise).
- power: not met at tt. No band reaches 800 MHz there, and the whole deck near 800 MHz, out of
  lock, took 13.58 mW against 12 (make loop). The run is in the last row of the table above.

The drawn ring, extracted, with the bias and the phase buffers from their schematics (ring-alone
bench of signoff/ring.toml, clean-clone CI run of commit 1f504d5):

| Figure | tt | ss | ff | Target | Run |
|---|---|---|---|---|---|
| band 0 at vctrl 1.2 V (MHz) | 744.8 | 614.6 | 932.8 | at least 880 at ss | ring-alone bench |
| band 7 at vctrl 0.5 V (MHz) | 254.0 | 223.3 | 313.1 | at most 450 at ff | same |
| extracted over schematic, band 0 at 1.2 V | 0.522 | 0.531 | 0.515 | | same |
| step error without mismatch (ps) | 0.291 | 0.465 | 0.305 | at most 0.5 | same |
| spacing_drawn (ps) | not measured | not measured | 0.305 | at most 12 | same; no band reaches 800 MHz at tt and ss |

## Tools

- ngspice 45 and the SKY130 kit (sky130A) under `$PDK_ROOT`.
- Icarus Verilog for the control logic's benches (`.ci/run` installs Debian's package where the
  machine has none).
- Python 3.11 with venv; `make` builds `.venv` from requirements.txt, which brings cocotb and
  python-control (the `control` package, for the loop's margins and bandwidth).
- `signoff`, the sign-off command installed on the design machines, which runs the benches of
  signoff/pll.toml at each corner and holds every figure to the locked limits. Only SIGNOFF PASS
  on its last line is signed off. While rows stand in signoff/pending it ends SIGNOFF OPEN.

## Commands

```
make loop CORNER=tt N=8     # main job: the settling run on the whole transistor deck (about two hours at the default chgtol, over five at chgtol 1e-16)
make check                  # tests: Python dependencies, pytest, then signoff run on every configuration
```

Others:

| Command | What it runs |
|---|---|
| `make model CORNER=ss` | every block measured at the corner, the loop model's margin table, crossover and bandwidth, and the control logic's cold-start and loss-of-reference cases on that fit |
| `make logic` | the control logic's cocotb benches in Icarus around the loop model |
| `make lanes CORNER=ff` | ring, buffers and one selector driven by the ring at N = 5 and 8, start-up and all 18 moves |
| `make spacing CORNER=tt SEED=3` | settled phase spacing of the ring and buffers at 800 MHz with one mismatch sample |
| `make sensitivity CORNER=tt JOBS=4` | the spacing deck with a threshold offset on one device of stage 0 or buffer 0 at a time, and with mismatch on one device group at a time (six samples each): each device's and each group's share of the phase-step variance |
| `make ring CORNER=ff` | frequency and Kvco of every band over the control range, the Charlie-model period beside each measured period, the token-offset decay and the free-running ring's phase noise at 1 MHz (an estimate from its ISF and .noise of a stage); with `BAND=5`, one band, its spacing and its phase noise at vmid |
| `make jitter CORNER=ss N="5 6"` | the model bench's fit with its step at the highest N, then the jitter estimate at the lock point of each N, by source |
| `python -m phasering.benches.noisecheck --corner ss --band 0 --vctrl 1.10835 --isf build/model/ss/jitter_n6` | the ring's ISF estimate against a transient with seeded noise currents on every phase node |
| `make stage CORNER=ss` | Dff, Drr and the Charlie delay of a stage driven by stages and loaded as in the ring, its Charlie-model period, and the forward weight with ideal input edges |
| `make drift CORNER=tt` | a band picked at one temperature and supply extreme, checked at the other |
| `make spur CORNER=ss` | the loop in lock at 800 MHz with transistor detector, pump and filter around the fitted ring, and the reference spur from the control ripple |
| `make sweeps` | the model bench's fit at tt, ss, ff and the four crossings, the loop model's margins for every N and band, the control logic's cold start and relock on each fit and N, and the loop bench's settling run at the crossings for each N that a band holds, two at a time with progress once a minute (`OPTIONS="--corners tt --parts model"` picks corners, N and parts); results in build/sweeps/results.json, and the last run in the sweep record |
| `make pump CORNER=tt` | the detector driving the pump held at vctrl, net charge a cycle against fb skew: the balance offset and the gain's linearity near lock |
| `make loop CORNER=tt N=8` | the settling run on the whole transistor deck at chgtol 1e-16 (hours), with its record and its progress once a minute |
| `python -m phasering.benches.convergence --corner tt --prepare`, then `--setting charge` and `--compare` | the inlock deck for 30 reference cycles at one tolerance setting a run, and each setting's distance from the finest finished one |
| `python -m phasering.benches.offset --corner tt --setting charge` | the deck with the selectors cut to their load for 25 cycles from the convergence study's lock point, and the static offset read from the net charge per cycle |
| `make deck DECK=benches/lockwin_edges.sp CORNER=ss` | the lock window's four edges, the reference stepped 10 ps a cycle |
| `make deck DECK=benches/pfd.sp CORNER=ss` | one block bench deck, with the kit taken from PDK_ROOT |
| `make plots` | the plots in doc/plots from the run folders in build/ |
| `make datasheet RUN="clean-clone CI run of commit X"` | doc/datasheet.rst from a signoff run folder (FOLDER, default build/signoff) and the sources: pinout, registers, every row at tt, ss and ff with its margin, source and run, Kvco, area, the drawn ring's own figures and what is open |
| `make layout` | the drawn ring into build/layout (Magic's device generators and klayout.db), its DRC, LVS and extraction, then the settling run and the inlock bench at tt on the extracted ring |
| `make extract` | the drawn ring's extraction into build/extracted/ring.spice |
| `make draw`, then `python -m phasering.benches.subtraction --corner ff --band 0 --vctrl 1.0207` | the extracted ring's wiring on every phase node and stage inner node, and the ring-alone spacing deck as extracted, with the phase nodes' wiring equalised, and equalised with the coupling grounded (without `--band` and `--vctrl`, the ring-alone bench's operating point) |

The benches run by hand (ring, drift, loop, model, jitter, spacing, spur, lanes) take the drawn ring's
extraction; `RING=schematic` runs them on the schematic ring with its wire estimate.

`make check` prints the pending list, runs signoff and then prints the time of every bench run,
each configuration's sum and the sum over all of them. CI runs `bash .ci/run`, which installs what
it needs, calls `make check` and prints the user CPU time of the whole run last.

## Layout

| Folder | Content |
|---|---|
| spice/ | blocks, the pll top level, wire loads and the settling run's stand-ins |
| benches/ | ngspice decks of the block benches |
| rtl/ | the control logic, one module a file |
| tb/ | the control logic's cocotb benches and the plant adapter |
| phasering/ | measurements, corners, the command benches, the loop model and the plots |
| tests/ | pytest cases (cases/ holds inputs the project writes) |
| layout/ | the ring's layout script |
| signoff/ | pll.toml, ring.toml for the drawn ring, the locked limits copies and the pending list |
| doc/ | datasheet (generated), design review, loop record, results, control logic notes, the drawn ring, the jitter estimate, failure notes and plots |
