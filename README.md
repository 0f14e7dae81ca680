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
for each size beside the device). The control logic, the loop model and the drawn ring are not
built yet; signoff/pending lists everything still owed.

## Results

Every figure is from the schematic with estimated wire loads (spice/wires.spice), simulated in
ngspice 45. Nothing is extracted yet, and no figure comes from a model.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| lowest frequency, slowest band at 0.5 V (MHz) | FMIN_TT | FMIN_SS | FMIN_FF | at most 500 | signoff bench ring |
| highest frequency, fastest band at 1.2 V (MHz) | FMAX_TT | FMAX_SS | FMAX_FF | at least 800 | signoff bench ring |
| smallest overlap of adjacent bands (%) | OVL_TT | OVL_SS | OVL_FF | at least 25 | signoff bench ring |
| cycles held in lock, settling run (behavioural ring and divider) | LOCK_TT | LOCK_SS | LOCK_FF | at least 20 | signoff bench loop |
| divided-clock count errors, whole deck in lock | CNT_TT | CNT_SS | CNT_FF | 0 | signoff bench inlock |
| wrong corrections, whole deck in lock | WRONG_TT | WRONG_SS | WRONG_FF | 0 | signoff bench inlock |
| power at 800 MHz, four lanes (mW) | PWR_TT | PWR_SS | PWR_FF | at most 12 at tt | signoff bench inlock |
| cycles held in lock, whole transistor deck | WHOLE_LOCK | | | at least 20 | make loop CORNER=tt N=8 |

The project's own rows (lock window, preset levels, lane selector) and the Kvco table are in the
datasheet notes, doc/results.rst. Random jitter and phase noise are not estimated yet.

## Tools

- ngspice 45 and the SKY130 kit (sky130A) under `$PDK_ROOT`.
- Python 3.11 with venv; `make` builds `.venv` from requirements.txt.
- `signoff`, the sign-off command installed on the design machines, which runs the benches of
  signoff/pll.toml at each corner and holds every figure to the locked limits. Only SIGNOFF PASS
  on its last line is signed off. While rows stand in signoff/pending it ends SIGNOFF OPEN.

## Commands

```
make loop CORNER=tt N=8     # main job: the settling run on the whole transistor deck (about two hours)
make check                  # tests: Python dependencies, pytest, then signoff run on every configuration
```

Others: `make stage CORNER=ss` (Dff, Drr and the Charlie delay of one stage), `make ring CORNER=ff
BAND=5` (frequency and Kvco over the control range, and the nine spacings at vmid), `make drift
CORNER=tt` (a band picked at one temperature and supply extreme, checked at the other) and `make
plots`. CI runs `bash .ci/run`, which installs what it needs and calls `make check`.

## Layout

| Folder | Content |
|---|---|
| spice/ | blocks, the pll top level, wire loads and the settling run's stand-ins |
| benches/ | ngspice decks of the block benches |
| phasering/ | measurements, corners, the command benches and the plots |
| tests/ | pytest cases (cases/ holds inputs the project writes) |
| signoff/ | pll.toml, the locked limits copy and the pending list |
| doc/ | design review, loop record, results, control logic notes, failure notes and plots |
