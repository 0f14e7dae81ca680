# invariant-phase-ring

CORNER ?= tt
BAND ?=
N ?= 8
SEED ?=
OPTIONS ?=
RING ?= drawn
FOLDER ?= build/signoff
RUN ?=
RING_FOLDER ?=
RING_RUN ?=
# Benches by hand run on the drawn ring's extraction unless RING=schematic.
RING_NEEDS := $(if $(filter schematic,$(RING)),,extract)
RING_ENV := $(if $(filter schematic,$(RING)),,RING_NETLIST=build/extracted/ring.spice)
PYTHON := .venv/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff pending layout draw extract layout-plot stage ring drift loop model jitter logic lanes spacing sensitivity pump spur deck sweeps plots datasheet clean

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: .venv/ready
	$(PYTHON) -m pytest -q tests

signoff: .venv/ready draw
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config; status=$$?; \
	  $(PYTHON) -m phasering.benchtimes build/signoff/$$(basename $$config .toml) || status=1; \
	  test $$status -eq 0 || exit 1; \
	done
	$(PYTHON) -m phasering.benchtimes --total $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config))))

# The layout is drawn afresh each time, since GDS is never committed.
draw:
	$(KLAYOUT_PYTHON) layout/ring.py

# The layout's checks, then the settling run and the inlock bench at tt on the extracted ring. Both
# benches run and print their rows, and the target fails if either misses a row.
layout: .venv/ready draw
	@test -f signoff/ring.toml || { echo "signoff/ring.toml is missing"; exit 1; }
	signoff run signoff/ring.toml --only drc,lvs,pex
	@status=0; \
	signoff sim signoff/pll.toml loop --corner tt --out build/layout_loop || status=1; \
	signoff sim signoff/pll.toml inlock --corner tt --out build/layout_inlock || status=1; \
	exit $$status

# The drawn ring's extraction for runs by hand (RING=schematic runs the schematic ring instead).
extract: draw
	signoff extract signoff/ring.toml ring

layout-plot: draw
	$(KLAYOUT_PYTHON) layout/plot.py

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

check: test pending signoff

stage: .venv/ready
	$(PYTHON) -m phasering.benches.stage --corner $(CORNER)

ring: .venv/ready $(RING_NEEDS)
	$(RING_ENV) $(PYTHON) -m phasering.benches.ring --corner $(CORNER) $(if $(BAND),--band $(BAND)) --charlie

drift: .venv/ready $(RING_NEEDS)
	$(RING_ENV) $(PYTHON) -m phasering.benches.drift --corner $(CORNER)

loop: .venv/ready $(RING_NEEDS)
	$(RING_ENV) $(PYTHON) -m phasering.benches.whole_loop --corner $(CORNER) --divide $(N)

model: .venv/ready $(RING_NEEDS)
	$(RING_ENV) $(PYTHON) -m phasering.benches.model --corner $(CORNER)

# The jitter estimate by hand at the lock points of N (for example N="5 6"), the step at the highest.
jitter: .venv/ready $(RING_NEEDS)
	$(RING_ENV) $(PYTHON) -m phasering.benches.model --corner $(CORNER) --jitter $(N) --no-logic

spacing: .venv/ready $(RING_NEEDS)
	$(RING_ENV) $(PYTHON) -m phasering.benches.spacing --corner $(CORNER) $(if $(SEED),--seed $(SEED))

sensitivity: .venv/ready
	$(PYTHON) -m phasering.benches.sensitivity --corner $(CORNER) --jobs $(or $(JOBS),1)

pump: .venv/ready
	$(PYTHON) -m phasering.benches.pump --corner $(CORNER)

spur: .venv/ready $(RING_NEEDS)
	$(RING_ENV) $(PYTHON) -m phasering.benches.spur --corner $(CORNER)

logic: .venv/ready
	$(PYTHON) -m phasering.benches.logic
	$(PYTHON) -m phasering.benches.flow

lanes: .venv/ready $(RING_NEEDS)
	$(RING_ENV) $(PYTHON) -m phasering.benches.lanes --corner $(CORNER)

deck: .venv/ready
	@test -n "$(DECK)" || { echo "name a bench deck, for example make deck DECK=benches/pfd.sp CORNER=ss"; exit 1; }
	$(PYTHON) -m phasering.benches.deck $(DECK) --corner $(CORNER)

# The loop model at every corner by N and band, and the settling run at the crossings. OPTIONS picks
# corners, N and parts (python -m phasering.sweeps --help).
sweeps: .venv/ready $(RING_NEEDS)
	$(RING_ENV) $(PYTHON) -m phasering.sweeps $(OPTIONS)

plots: .venv/ready
	$(PYTHON) -m phasering.plots

# KLayout's Python runs the generator, because it reads the drawn ring's size from the GDS. RING_FOLDER
# and RING_RUN name another run's ring folder, for a run whose ring configuration did not finish.
datasheet: draw
	@test -n "$(RUN)" || { echo "name the run, for example make datasheet RUN=\"clean-clone CI run of commit X\""; exit 1; }
	$(KLAYOUT_PYTHON) -m phasering.datasheet --folder $(FOLDER) --run "$(RUN)" $(if $(RING_FOLDER),--ring-folder $(RING_FOLDER) --ring-run "$(RING_RUN)")

clean:
	rm -rf build
