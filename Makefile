# Zith front door.
#   make          install what is missing into .venv, then build the GDS and the views at the default
#                 corners (spec/corners.json "default": tt 1.20 V 27 C, ss 1.08 V 125 C) into build/
#   make test     the tests, stage by stage in pipeline order (.ci/stages); stops at the first failing stage
#   make sweep    every cell at every process and temperature of spec/corners.json's sweep (build/sweep)
#   make regen    the only target that rewrites committed references (views/, cells/<cell>/datasheet.md,
#                 cells/<cell>/sweep.json and the datasheet's images)
#   make cost     the cost ledger of the latest runs (build/cost.json) and the projection of the CI
# Everything generated goes under build/; the kit is found through PDK_ROOT (checked first: `nokit`).

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
.DEFAULT_GOAL := all

VENV   ?= .venv
PY     := $(VENV)/bin/python
BUILD  := build
VIEWS  := $(BUILD)/views
# ngspice processes at once in characterisation (a count, not a time): empty = one per core this
# process may use (os.sched_getaffinity, so `taskset -c 0,1 make` runs two)
JOBS   ?=
PROCESSES = $(if $(JOBS),--processes $(JOBS),)
export PDK := ihp-sg13g2
# the cost ledger's keys (zith/cost.py): one run per make call, handed on to `make test`'s stages; a
# stage per target that runs tools (for its own recipe only: `private`), else make-<goal>
ifndef ZITH_RUN
ZITH_RUN := $(shell date +%Y%m%dT%H%M%S)
endif
export ZITH_RUN
export ZITH_STAGE ?= make-$(or $(firstword $(MAKECMDGOALS)),all)

CELLS          = $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/cell.json))))
CORNERS        = $(shell $(PY) -m zith.spec default-corners)

.PHONY: all setup kitcheck gds bench bench-char views lef liberty verilog sweep test regen block clean

all: gds views

# ---- environment -------------------------------------------------------------------------------
# .venv holds what the project imports (requirements.txt); klayout-pex needs Python 3.12 and gets a venv
# of its own (requirements-kpex.txt), run as a tool by zith.signoff.pex.
KPEX_VENV   ?= .venv-kpex
# The machine's Python 3.12 is pyenv's (not the global version, so its shim does not run it): take it by path.
KPEX_PYTHON ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12 /root/.pyenv/versions/3.12*/bin/python3.12 /usr/bin/python3.12))
PIP_QUIET   := --quiet --disable-pip-version-check

setup: $(VENV)/.installed $(KPEX_VENV)/.installed

$(VENV)/.installed: requirements.txt
	test -x $(PY) || python3 -m venv $(VENV)
	$(PY) -m pip install $(PIP_QUIET) -r requirements.txt
	touch $@

$(KPEX_VENV)/.installed: requirements-kpex.txt
	@test -n "$(KPEX_PYTHON)" || { echo "no Python 3.12 for klayout-pex (pyenv 3.12 or /usr/bin/python3.12)"; exit 1; }
	test -x $(KPEX_VENV)/bin/python || $(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install $(PIP_QUIET) -r requirements-kpex.txt
	touch $@

kitcheck: setup
	$(PY) -c 'import zith.kit as k; k.root(); print("kit", k.root(), k.version())'

# ---- layout ------------------------------------------------------------------------------------
gds: private ZITH_STAGE = make-gds
gds: kitcheck
	for cell in $(CELLS); do $(PY) -m zith.pcell.generate $$cell; done

# the generator's seconds (one core), solver conflicts and width per cell: a benchmark, not a test
bench: kitcheck
	$(PY) -m zith.pcell.bench

# the characteriser's core-seconds per cell and corner at the default corners against
# spec/char.json's cost goal: a benchmark, not a test
bench-char: gds
	$(PY) -m zith.char.bench $(PROCESSES)

# ---- views (into build/views; `make regen` copies them over the committed views/) ---------------
views: lef liberty verilog

lef: private ZITH_STAGE = make-lef
lef: gds
	$(PY) -m zith.views.lef --out $(VIEWS)/zith.lef

# every cell at every default corner in one pool, one extraction per cell for all corners; a line
# per deck done (phase, done/total, the slowest so far)
liberty: gds
	$(PY) -m zith.char.characterise --corner $(CORNERS) $(PROCESSES) --worker views --out-dir $(VIEWS)

verilog: private ZITH_STAGE = make-verilog
verilog: liberty
	$(PY) -m zith.views.verilog $(VIEWS)/zith.v $(VIEWS)/zith_$(firstword $(CORNERS)).lib

# ---- every cell at all five processes and -40/27/125/150 C (build/sweep; results per cell committed
# by `make regen`): Liberty per corner, hold table, state after the return to NULL, lowest holding
# supply (ours and the kit-built equivalent's), delay against load beside the kit-built equivalent.
# Jobs (cell x corner x bench) run JOBS at once (empty: one per core this process may use), one
# ngspice each; a rerun skips every job whose inputs have not changed (zith/char/sweep.py)
WORKERS = $(if $(JOBS),--workers $(JOBS),)
sweep: private ZITH_STAGE = make-sweep
sweep: gds
	$(PY) -m zith.char.sweep $(WORKERS)

# ---- the routed blocks (ORFS, block/<design>), signed off with the kit's DRC and LVS and timed by
# OpenSTA on the loop-free view at the default corners ------------------------------------------
BLOCK_CORES ?= 2
BLOCKS       = $(notdir $(patsubst %/,%,$(dir $(wildcard block/*/config.mk))))
block: private ZITH_STAGE = make-block
block: gds
	for design in $(BLOCKS); do $(PY) -m zith.block $$design $(BUILD)/block/make --cores $(BLOCK_CORES); done

# ---- tests -------------------------------------------------------------------------------------
test: kitcheck
	PY=$(PY) .ci/stages

# ---- committed references ----------------------------------------------------------------------
regen: views sweep
	mkdir -p views
	cp $(VIEWS)/zith.lef views/zith.lef
	for corner in $(CORNERS); do cp $(VIEWS)/zith_$$corner.lib views/zith_$$corner.lib; done
	cp $(VIEWS)/zith.v views/zith.v
	$(PY) -m zith.views.datasheet --sweep $(BUILD)/sweep/cells

# ---- the cost ledger: each stage's core-seconds and wall per cell and design (build/cost.json from
# build/cost/entries, written by `make test` and the targets above), one more cell's cost per stage and
# the projection of the whole CI for 10, 24 and 40 cells on 2 and 8 cores ---------------------------
.PHONY: cost
cost:
	$(PY) -m zith.cost

clean:
	rm -rf $(BUILD)
