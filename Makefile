# Suiro: build every layout and netlist, run the sign-off, run the tests.
#   make        set up .venv, build layouts and netlists, geometry check, `signoff run` on every configuration
#   make test   set up .venv and run the unit tests (no transistor simulation)

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT PDK KLAYOUT_PATH

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# Every configuration that exists; signoff runs each whole.
CONFIGS := $(wildcard signoff/primitives.toml signoff/mixer.toml signoff/cppfd.toml)
JOBS ?= $(shell nproc)

# Cells with a layout and a schematic; benches drawn in xschem.
CELLS := quad
BENCHES := $(patsubst xschem/tb_%.sch,%,$(wildcard xschem/tb_*.sch))

.PHONY: all venv gds netlists benches update-benches check-geometry signoff pending test char-quad clean

all: venv gds netlists benches check-geometry signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# Layouts: build/gds/CELL.gds from the generators in suiro/.
gds:
	klayout -zz -rd root=. -r layout/build.py

# Schematics: build/netlist/CELL.spice (the LVS reference and the schematic simulations).
netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	bash xschem/netlist.sh $< $@

# Bench decks: netlisted from xschem/tb_*.sch into build/benches/; signoff's
# rebuilt check holds the committed benches/*.sp equal to them.
# `make update-benches` copies them over the committed decks.
benches: $(BENCHES:%=build/benches/%.sp)

build/benches/%.sp: xschem/tb_%.sch xschem/netlist.sh
	bash xschem/netlist.sh $< $@

update-benches: benches
	cp $(BENCHES:%=build/benches/%.sp) benches/

# The geometry check on the reference instances (architecture section 5).
check-geometry: venv gds
	$(PY) -m suiro.geometry build/gds/quad.gds --cell quad --groups G0,G1,G2,G3 --supplies VSS

# signoff run on every configuration, then the open items; a FAIL verdict fails make after all have run.
signoff:
	@rc=0; for c in $(CONFIGS); do \
	  signoff run $$c -j $(JOBS) || rc=1; \
	done; $(MAKE) --no-print-directory pending; exit $$rc

# Characterisation of the quad (docs/quad.md): device counts, transient cost, R_on x C_g.
# About 4 CPU-min on one core; not part of `make`.
char-quad: gds netlists
	bash benches/char/quad_char.sh

pending:
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^ *$$/d'

test: venv
	$(PY) -m pytest -q

clean:
	rm -rf build spec
