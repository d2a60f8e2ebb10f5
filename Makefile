# ----------------------------------------------------------------------------
# Makefile  Builds, checks and signs off the Suiro cells
# ----------------------------------------------------------------------------

# ---- Tools and kit ----------------------------------------------------------
SHELL        := /bin/bash
PDK_ROOT     ?= /opt/pdk
PDK          := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT PDK KLAYOUT_PATH

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python

# Sign-off configurations
CONFIGS := $(wildcard signoff/primitives.toml signoff/mixer.toml signoff/cppfd.toml)
JOBS    ?= $(shell nproc)

# Cells and xschem benches
CELLS   := quad guardring guardring_n diffpair diffpair_p mirror mirror_p caparray caparray_30p caparray_16 resarray resarray_s \
           inv nand2 nor2 clkinv inv_drive
BENCHES := $(patsubst xschem/tb_%.sch,%,$(wildcard xschem/tb_*.sch))

.PHONY: all venv gds netlists benches update-benches check-geometry signoff pending test char-quad char-diffpair char-mirror char-logic char-lti char-snap char-step clean

all: venv gds netlists benches check-geometry signoff

# ---- Python environment -----------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# ---- Layouts and netlists ---------------------------------------------------
# The kit's PCell library writes its preprocessed code to one fixed name in the temp
# folder and deletes it after loading, so KLayout runs started together (the faults of
# signoff run in parallel) can lose each other's file. Each build gets a temp folder of its own.
gds:
	@tmp=$$(mktemp -d); TMPDIR=$$tmp klayout -zz -rd root=. -r layout/build.py; rc=$$?; rm -rf "$$tmp"; exit $$rc

# LVS reference and schematic netlists
netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	bash xschem/netlist.sh $< $@

# Bench decks
# signoff compares the committed benches/*.sp with these, so copy them over
# with `make update-benches` after a schematic change.
benches: $(BENCHES:%=build/benches/%.sp)

build/benches/%.sp: xschem/tb_%.sch xschem/netlist.sh
	bash xschem/netlist.sh $< $@

update-benches: benches
	cp $(BENCHES:%=build/benches/%.sp) benches/

# ---- Checks -----------------------------------------------------------------
# Every cell is checked even after a failure, and make fails at the end.
GEOMETRY := \
  "quad --groups G0,G1,G2,G3 --supplies VSS --ring VSS" \
  "guardring --ring VSS" \
  "guardring_n --ring VDD --ring-kind n" \
  "diffpair --groups GA,GB --supplies VSS --ring VSS" \
  "diffpair_p --groups GA,GB --supplies VDD --ring VDD --ring-kind n" \
  "mirror --groups IN,OUT --supplies VSS --terminal drain --ring VSS" \
  "mirror_p --groups IN,OUT --supplies VDD --terminal drain --ring VDD --ring-kind n" \
  "caparray --groups A,B --supplies VSS --terminal top --ports BOT" \
  "caparray_30p --groups BB --supplies VSS --terminal top --ports BOT" \
  "caparray_16 --groups A,B --supplies VSS --terminal top --ports BOT" \
  "resarray --groups A,B --supplies VSS --terminal head --ring VSS" \
  "resarray_s --groups A,B --supplies VSS --terminal head --ring VSS"

check-geometry: venv gds
	@rc=0; for args in $(GEOMETRY); do \
	  set -- $$args; cell=$$1; shift; \
	  echo "$(PY) -m suiro.geometry build/gds/$$cell.gds --cell $$cell $$*"; \
	  $(PY) -m suiro.geometry build/gds/$$cell.gds --cell $$cell "$$@" || rc=1; \
	done; exit $$rc

# Every configuration is run even after a FAIL verdict, and make fails at the end.
# Each run's table of rows is printed, because signoff prints only the stretch rows' figures.
signoff:
	@rc=0; for c in $(CONFIGS); do \
	  signoff run $$c -j $(JOBS) || rc=1; \
	  table=build/signoff/$$(basename $$c .toml)/spec/table.md; \
	  if [ -f $$table ]; then echo "Rows of $$c:"; cat $$table; else echo "no table $$table"; rc=1; fi; \
	done; $(MAKE) --no-print-directory pending; exit $$rc

pending:
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^ *$$/d'

# ---- Characterisation -------------------------------------------------------
# Quad characterisation (doc/quad.md)
# It is left out of `make` because it takes about 4 CPU minutes on one core.
char-quad: gds netlists
	bash benches/char/quad_char.sh

# Net capacitance balance of the diffpair (doc/diffpair.md)
char-diffpair: gds netlists
	bash benches/char/dp_char.sh

# Channel-length study of the mirror (doc/mirror.md)
char-mirror:
	bash benches/char/mirror_char.sh

# Device counts and transient cost of the gates (doc/logic.md)
char-logic: gds netlists
	bash benches/char/logic_char.sh

# Ideal-pulse quad against the LTI model (doc/mixer.md)
char-lti: venv gds netlists
	bash benches/char/lti_check.sh

# Phase-stepped snapshots against a whole-period DFT (doc/measure.md)
char-snap: venv netlists
	bash benches/char/snap_check.sh

# Step and window study of the mixer benches (doc/measure.md)
# About five CPU hours, shared over JOBS cores, one thread a run. The 1 ps record
# alone takes about 1.5 hours.
char-step: venv gds
	bash benches/char/step_study.sh $(JOBS)

# ---- Tests ------------------------------------------------------------------
test: venv
	$(PY) -m pytest -q

clean:
	rm -rf build spec
