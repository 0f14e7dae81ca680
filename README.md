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
(rtl/), simulated in Icarus through cocotb with the loop model as its plant (tb/). The loop model
(phasering/model/) is a sampled model of detector, pump, filter, ring and divider whose every
figure is measured by block benches at the corner it runs. The drawn ring, the logic's flow and
the jitter estimate are not built yet; signoff/pending lists everything still owed.

## Results

Every figure is from the schematic with estimated wire loads (spice/wires.spice), simulated in
ngspice 45, or from the loop model fitted to block runs of that schematic. Nothing is extracted
yet. The last column names the run. A whole signoff run of this tree has not finished on this
machine yet (see doc/results.rst for the rows of the last whole run, on the first-cut ring and
pump).

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| smallest phase margin over N = 5 to 8 and every band (deg, model) | 57.3 | 58.3 | 50.4 | at least 50 | `make model CORNER=X` |
| crossover at N = 8, 800 MHz (MHz, model) | 2.00 | 1.17 | 2.31 | 1.6 to 2.4 at tt | `make model CORNER=X` |
| cold start to lock (us, control logic on the model) | 6.92 | 7.62 | 5.55 | at most 8 | `make model CORNER=X` |
| loss of reference flagged (reference periods) | 11.7 | 11.2 | 12.0 | at most 16 | `make model CORNER=X` |
| relock (us) | 0.89 | 1.12 | 0.79 | at most 5 | `make model CORNER=X` |
| pump balance, skew of zero net charge, worst of 0.5, 0.85, 1.2 V (ps) | -2.19 | +5.70 | -1.51 | within 10 | `make pump CORNER=X` |
| pump gain error near balance (%) | 8.3 | 9.6 | 10.2 | at most 20 | `make pump CORNER=X` |
| cycles held in lock, settling run (behavioural ring and divider) | 151 | | | at least 20 | `signoff sim signoff/pll.toml loop --corner tt` |
| settling run, model against the run (%) | 5.97 | | | at most 20 | same |
| inlock: count errors, wrong corrections, model against the deck (%) | | 0, 0, 5.94 | | 0, 0, 20 | `signoff sim signoff/pll.toml inlock --corner ss` |
| shortest lane pulse, ring-driven (T) | 0.367 | 0.375 | 0.352 | at least 0.35 | `make lanes CORNER=X` (first-cut pump) |
| control logic bench: failures, unknowns after reset | 0, 0 | | | 0, 0 | `make logic` (fits of the model runs above) |
| phase spacing under mismatch, worst of 14 samples that ran (ps) | 29.4 | | | at most 12 | spacing bench in a signoff run of commit 84d3fab, 20 samples (6 ended with the steps still drifting) |
| cycles held in lock, whole transistor deck | 58 (ends at -45 ps, 30.7 uA pump) | | | at least 20 | `make loop CORNER=tt N=8` (doc/loop_record.rst) |

The frequency plan on the present ring (tt 308/1111 MHz, ss 268/894 MHz, ff 384/1370 MHz for the
slowest band at 0.5 V and the fastest at 1.2 V) is in doc/ring_tokens.rst. Random jitter and
phase noise are not estimated yet.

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
make loop CORNER=tt N=8     # main job: the settling run on the whole transistor deck (about two hours)
make check                  # tests: Python dependencies, pytest, then signoff run on every configuration
```

Others:

| Command | What it runs |
|---|---|
| `make model CORNER=ss` | every block measured at the corner, the loop model's margin table, crossover and bandwidth, and the control logic's cold-start and loss-of-reference cases on that fit |
| `make logic` | the control logic's cocotb benches in Icarus around the loop model |
| `make lanes CORNER=ff` | ring, buffers and one selector driven by the ring at N = 5 and 8, start-up and all 18 moves |
| `make spacing CORNER=tt SEED=3` | settled phase spacing of the ring and buffers at 800 MHz with one mismatch sample |
| `make ring CORNER=ff BAND=5` | frequency and Kvco over the control range, the token-offset decay and the spacing at vmid |
| `make stage CORNER=ss` | Dff, Drr and the Charlie delay of one stage |
| `make drift CORNER=tt` | a band picked at one temperature and supply extreme, checked at the other |
| `make pump CORNER=tt` | the detector driving the pump held at vctrl, net charge a cycle against fb skew: the balance offset and the gain's linearity near lock |
| `make deck DECK=benches/pfd.sp CORNER=ss` | one block bench deck, with the kit taken from PDK_ROOT |
| `make plots` | the plots in doc/plots from the run folders in build/ |

`make check` prints the pending list, runs signoff and then prints the time of every bench run and
their sum. CI runs `bash .ci/run`, which installs what it needs and calls `make check`.

## Layout

| Folder | Content |
|---|---|
| spice/ | blocks, the pll top level, wire loads and the settling run's stand-ins |
| benches/ | ngspice decks of the block benches |
| rtl/ | the control logic, one module a file |
| tb/ | the control logic's cocotb benches and the plant adapter |
| phasering/ | measurements, corners, the command benches, the loop model and the plots |
| tests/ | pytest cases (cases/ holds inputs the project writes) |
| signoff/ | pll.toml, the locked limits copy and the pending list |
| doc/ | design review, loop record, results, control logic notes, failure notes and plots |
