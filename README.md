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
ngspice 45 by one whole `signoff run signoff/pll.toml` (benches named in the last column), except
the last row, which is the record of make loop. Nothing is extracted yet. In the settling run of
bench loop the ring and divider are behavioural stand-ins fitted to the transistor ring of the
same run, and the detector, pump, filter and bias are transistors. The loop model is not built,
so no figure comes from it.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| lowest frequency, slowest band at 0.5 V (MHz) | 310.9 | 271.4 | 386.8 | at most 500 | ring |
| highest frequency, fastest band at 1.2 V (MHz) | 1143.4 | 918.3 | 1411.3 | at least 800 | ring |
| smallest overlap of adjacent bands (%) | 79.1 | 75.0 | 83.1 | at least 25 | ring |
| cycles held in lock, settling run (behavioural ring and divider) | 108 | 37 | 153 | at least 20 | loop |
| divided-clock count errors, whole deck in lock | 0 | 0 | 0 | 0 | inlock |
| wrong corrections, whole deck in lock | 0 | 0 | 0 | 0 | inlock |
| power at 800 MHz, four lanes (mW) | 5.93 | 5.32 | 6.84 | at most 12 at tt | inlock |
| cycles held in lock, whole transistor deck (ends at -64 ps, doc/loop_record.rst) | 0 | | | at least 20 | make loop CORNER=tt N=8 |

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
