# Zith front door.
#   make          install what is missing into .venv, then build the GDS and the views at the default
#                 corners (spec/corners.json "default": tt 1.20 V 27 C, ss 1.08 V 125 C) into build/
#   make gds      the layouts alone, one generator per core (make pex: the extractions likewise)
#   make test     the tests, stage by stage in pipeline order (.ci/stages); stops at the first failing stage
#   make sweep    every cell at every process and temperature of spec/corners.json's sweep (build/sweep)
#   make regen    the only target that rewrites committed references (views/, cells/<cell>/datasheet.md,
#                 cells/<cell>/sweep.json and the datasheet's images)
#   make calibrate  the characteriser on kit cells against the kit's Liberty (zith.views.calibrate)
#   make cost     the cost ledger of the latest runs (build/cost.json) and the projection of the CI
# Everything generated goes under build/; the kit is found through PDK_ROOT (checked first: `nokit`).
#
# Every file is a target with the files it is made from as prerequisites, so a second `make` with
# nothing changed does nothing, and a changed cell.json rebuilds that cell's GDS, its extraction, its
# Liberty parts and the files assembled from every cell (the Liberty of each corner, the LEF, the
# Verilog). tests/test_00_front_door.py checks what a change remakes, tests/test_08_views_make_reads.py
# each rule's prerequisites against the files its recipe reads.
# `make -j N` is safe (each recipe has a run folder of its own); JOBS sets the ngspice processes of
# one Liberty part (`make -j 4 JOBS=2` on 8 cores).

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:
# prerequisites that name the stem's last part (build/pex/<cell>/<cell>.pex.spice -> <cell>)
.SECONDEXPANSION:
MAKEFLAGS += --no-builtin-rules

VENV   ?= .venv
PY     := $(VENV)/bin/python
BUILD  := build
GDS    := $(BUILD)/gds
PEX    := $(BUILD)/pex
VIEWS  := $(BUILD)/views
PARTS  := $(VIEWS)/parts
# ngspice processes at once in one characterisation (a count, not a time): empty = one per core this
# process may use (os.sched_getaffinity, so `taskset -c 0,1 make` runs two)
JOBS   ?=
PROCESSES = $(if $(JOBS),--processes $(JOBS),)
export PDK := ihp-sg13g2

# Nothing outside the checkout: the caches and scratch files of pip, KLayout, matplotlib and Python's
# tempfile go under build/ (.ci/run only adds a HOME of its own when it has none).
export XDG_CACHE_HOME  := $(CURDIR)/$(BUILD)/ci/cache
export XDG_CONFIG_HOME := $(CURDIR)/$(BUILD)/ci/config
export XDG_DATA_HOME   := $(CURDIR)/$(BUILD)/ci/data
export PIP_CACHE_DIR   := $(XDG_CACHE_HOME)/pip
export MPLCONFIGDIR    := $(XDG_CACHE_HOME)/matplotlib
export KLAYOUT_HOME    := $(XDG_CONFIG_HOME)/klayout
export TMPDIR          := $(CURDIR)/$(BUILD)/tmp
# tempfile falls back to /tmp when TMPDIR does not exist
$(shell mkdir -p $(TMPDIR) $(KLAYOUT_HOME))

# the cost ledger's keys (zith/cost.py): one run per make call, handed on to `make test`'s stages
ifndef ZITH_RUN
ZITH_RUN := $(shell date +%Y%m%dT%H%M%S)
endif
export ZITH_RUN
export ZITH_STAGE ?= make-$(or $(firstword $(MAKECMDGOALS)),all)

# the machine's python3 reads spec/ before .venv exists (zith.spec needs only the standard library)
CELLS    := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/cell.json))))
CORNERS  := $(shell python3 -m zith.spec default-corners)
ifeq ($(CORNERS),)
$(error `python3 -m zith.spec default-corners` named no corner: spec/corners.json "default")
endif
GDS_FILES = $(CELLS:%=$(GDS)/%.gds)
# `make gds` and `make pex` (those goals alone) run one generator or extraction per core this make may
# use (nproc honours taskset), unless the caller chose a -j of its own
ifneq ($(MAKECMDGOALS),)
ifeq ($(filter-out gds pex,$(MAKECMDGOALS))$(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(shell nproc)
endif
endif
LIBERTY   = $(CORNERS:%=$(VIEWS)/zith_%.lib)

.PHONY: all setup kitcheck gds pex bench bench-char calibrate views lef liberty verilog sweep test regen \
        block cost clean

all: gds views

# ---- the kit: the files each rule reads, named so that a changed kit rebuilds what it feeds --------
KIT         := $(PDK_ROOT)/ihp-sg13g2
KIT_LAYERS  := $(KIT)/libs.tech/klayout/tech/sg13g2.lyp
KIT_LAYOUT  := $(KIT)/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json $(KIT_LAYERS)
KIT_MODELS  := $(KIT)/libs.tech/ngspice/models/cornerMOSlv.lib \
               $(wildcard $(KIT)/libs.tech/ngspice/models/sg13g2_moslv_*.lib) \
               $(wildcard $(KIT)/libs.tech/ngspice/osdi/*.osdi)
KIT_LIBERTY := $(wildcard $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_*.lib)
# what OpenROAD's pin access reads when the generator asks it (zith.pcell.router): the kit's LEF and the
# flow's tracks and routing layers
KIT_ROUTER  := $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef \
               $(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl $(FLOW_HOME)/platforms/ihp-sg13g2/config.mk
# a kit file that is missing stops make with the `nokit` line (it is never made here)
$(sort $(KIT_LAYOUT) $(KIT_MODELS) $(KIT_ROUTER)):
	@python3 -m zith.kit $@

# ---- what each step's Python reads (tests/test_08_views_make_reads.py compares these with the files
# a run of each recipe opens) ----------------------------------------------------------------------
BASE_PY    := $(addprefix zith/,__init__.py catalogue.py cli.py cost.py kit.py)
GEN_PY     := $(BASE_PY) zith/files.py zith/rules.py zith/spec.py \
              zith/template/__init__.py zith/template/draw.py \
              $(addprefix zith/pcell/,__init__.py abstract.py access.py draw.py generate.py grid.py network.py \
                                      placement.py polish.py route.py router.py)
GEN_SPEC   := spec/generator.json spec/limits.json spec/template.json
PEX_PY     := $(BASE_PY) zith/files.py zith/netlist.py zith/signoff/__init__.py zith/signoff/pex.py
CHAR_PY    := $(BASE_PY) zith/files.py zith/spec.py zith/logic.py zith/pool.py zith/netlist.py \
              zith/libertyfile.py \
              $(addprefix zith/char/,__init__.py benches.py characterise.py deck.py ngspice.py waveform.py)
# the Liberty of a corner: the views' writer, assembling the characteriser's parts
LIB_PY     := $(CHAR_PY) zith/views/__init__.py zith/views/liberty.py
CHAR_SPEC  := spec/char.json spec/corners.json spec/limits.json spec/rc.json
LEF_PY     := $(BASE_PY) zith/files.py zith/pcell/__init__.py zith/pcell/abstract.py \
              zith/signoff/__init__.py zith/signoff/verdict.py zith/views/__init__.py zith/views/lef.py
VERILOG_PY := $(BASE_PY) zith/spec.py zith/logic.py zith/libertyfile.py zith/views/__init__.py \
              zith/views/verilog.py

# ---- environment -------------------------------------------------------------------------------
# .venv holds what the project imports (requirements.txt); klayout-pex needs Python 3.12 and gets a venv
# of its own (requirements-kpex.txt), run as a tool by zith.signoff.pex.
KPEX_VENV   ?= .venv-kpex
# The machine's Python 3.12 is pyenv's (not the global version, so its shim does not run it): take it by path.
KPEX_PYTHON ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12 /root/.pyenv/versions/3.12*/bin/python3.12 /usr/bin/python3.12))
# pip's progress on a terminal, quiet in a log
PIP_INSTALL  = -m pip install --disable-pip-version-check $$([ -t 1 ] || echo --quiet)

# The KLayout application on PATH runs PCells in a Python of its own (3.13 in KLayout 0.30.8), not in
# .venv: .klayout-python holds what the generator imports that the application lacks
# (requirements-klayout.txt), built for that Python; KLayout finds it and zith through
# KLAYOUT_PYTHONPATH=<checkout>:<checkout>/.klayout-python (README, "The PCell in KLayout").
KLAYOUT_PY_DIR     ?= .klayout-python
KLAYOUT_PY_VERSION ?= 3.13

setup: $(VENV)/.installed $(KPEX_VENV)/.installed $(KLAYOUT_PY_DIR)/.installed

$(VENV)/.installed: requirements.txt
	test -x $(PY) || python3 -m venv $(VENV)
	$(PY) $(PIP_INSTALL) -r requirements.txt
	touch $@

$(KPEX_VENV)/.installed: requirements-kpex.txt
	@test -n "$(KPEX_PYTHON)" || { echo "no Python 3.12 for klayout-pex (pyenv 3.12 or /usr/bin/python3.12)"; exit 1; }
	test -x $(KPEX_VENV)/bin/python || $(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python $(PIP_INSTALL) -r requirements-kpex.txt
	touch $@

# emptied first: pip --target does not replace what an older pin left there;
# --no-deps: see requirements-klayout.txt (python-sat's six is not imported by the generator)
$(KLAYOUT_PY_DIR)/.installed: requirements-klayout.txt $(VENV)/.installed
	rm -rf $(KLAYOUT_PY_DIR)
	$(PY) $(PIP_INSTALL) --target $(KLAYOUT_PY_DIR) --python-version $(KLAYOUT_PY_VERSION) \
	  --only-binary=:all: --no-deps -r requirements-klayout.txt
	touch $@

kitcheck: $(VENV)/.installed
	$(PY) -m zith.kit

# ---- layout ------------------------------------------------------------------------------------
gds: $(GDS_FILES)

$(GDS)/%.gds: cells/%/cell.json $(GEN_PY) $(GEN_SPEC) $(KIT_LAYOUT) $(KIT_ROUTER) $(VENV)/.installed
	$(PY) -m zith.pcell.generate $*

# the extracted netlist each Liberty part is characterised on (klayout-pex, one core)
pex: $(foreach c,$(CELLS),$(PEX)/$(c)/$(c).pex.spice)

$(PEX)/%.pex.spice: $(GDS)/$$(notdir $$*).gds cells/$$(notdir $$*)/$$(notdir $$*).cdl $(PEX_PY) \
                    $(VENV)/.installed $(KPEX_VENV)/.installed
	$(PY) -m zith.signoff.pex $(notdir $*) --run-dir $(@D)

# the generator's seconds (one core), solver conflicts and width per cell: a benchmark, not a test
bench: $(VENV)/.installed
	$(PY) -m zith.pcell.bench

# the characteriser's core-seconds per cell and corner at the default corners against
# spec/char.json's cost goal, its extraction's share included (each cell extracted afresh, one after
# another, its kpex core-seconds read back from this run's cost ledger): a benchmark, not a test
BENCH_PEX := $(BUILD)/char/bench_pex
bench-char: gds $(KPEX_VENV)/.installed
	rm -rf $(BENCH_PEX)
	for cell in $(CELLS); do $(PY) -m zith.signoff.pex $$cell --run-dir $(BENCH_PEX)/$$cell; done
	$(PY) -m zith.char.bench --netlists $(BENCH_PEX) $(PROCESSES)

# the characteriser, unchanged, on kit cells against the kit's own Liberty at its typ and slow corners
# (zith.views.calibrate; limits in spec/limits.json "calibration"): a table per corner and the verdict
CALIBRATION_CELLS ?= sg13g2_inv_1 sg13g2_nand2_1 sg13g2_a21oi_1
calibrate: $(VENV)/.installed $(KPEX_VENV)/.installed
	for corner in typ slow; do \
	  $(PY) -m zith.views.calibrate --corner $$corner --out $(BUILD)/calibrate/$$corner.lib --compare \
	    $(PROCESSES) $(CALIBRATION_CELLS) || exit 1; done

# ---- views (into build/views; `make regen` copies them over the committed views/) ---------------
views: lef liberty verilog

lef: $(VIEWS)/zith.lef
$(VIEWS)/zith.lef: $(GDS_FILES) $(CELLS:%=cells/%/cell.json) $(LEF_PY) $(KIT_LAYERS)
	$(PY) -m zith.views.lef --out $@

# One part per cell and corner: the cell's tables characterised on its extracted netlist (a line per
# deck done: phase, done/total, the slowest so far; run folder build/char/views/<cell>/<corner>).
# The Liberty of a corner is assembled from its parts and the cells' areas.
$(PARTS)/%.json: $(PEX)/$$(notdir $$*)/$$(notdir $$*).pex.spice cells/$$(notdir $$*)/cell.json \
                 $(CHAR_PY) $(CHAR_SPEC) $(KIT_MODELS) $(KIT_LIBERTY) $(VENV)/.installed
	$(PY) -m zith.char.characterise --part $@ --corner $(patsubst %/,%,$(dir $*)) --cells $(notdir $*) \
	  --netlist $< --worker views $(PROCESSES)

liberty: $(LIBERTY)
$(VIEWS)/zith_%.lib: $(CELLS:%=$(PARTS)/$$*/%.json) $(GDS_FILES) $(CELLS:%=cells/%/cell.json) $(LIB_PY) \
                     $(CHAR_SPEC) $(KIT_LIBERTY) $(KIT_LAYERS)
	$(PY) -m zith.views.liberty --assemble $@ $(filter $(PARTS)/%,$^)

verilog: $(VIEWS)/zith.v
$(VIEWS)/zith.v: $(firstword $(LIBERTY)) $(CELLS:%=cells/%/cell.json) $(VERILOG_PY) spec/limits.json
	$(PY) -m zith.views.verilog $@ $<

# ---- every cell at all five processes and -40/27/125/150 C (build/sweep; results per cell committed
# by `make regen`): Liberty per corner, hold table, state after the return to NULL, lowest holding
# supply (ours and the kit-built equivalent's), delay against load beside the kit-built equivalent.
# Jobs (cell x corner x bench) run JOBS at once (empty: one per core this process may use), one
# ngspice each; a rerun skips every job whose inputs have not changed (zith/char/sweep.py)
WORKERS = $(if $(JOBS),--workers $(JOBS),)
sweep: pex
	$(PY) -m zith.char.sweep $(WORKERS)
	$(PY) -m zith.views.liberty --sweep $(BUILD)/sweep

# ---- the routed blocks (ORFS, block/<design>), signed off with the kit's DRC and LVS and timed by
# OpenSTA on the loop-free view at the default corners ------------------------------------------
BLOCK_CORES ?= 2
BLOCKS       = $(notdir $(patsubst %/,%,$(dir $(wildcard block/*/config.mk))))
block: gds
	for design in $(BLOCKS); do $(PY) -m zith.block $$design $(BUILD)/block/make --cores $(BLOCK_CORES); done

# ---- tests -------------------------------------------------------------------------------------
test: kitcheck setup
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
cost:
	$(PY) -m zith.cost

clean:
	rm -rf $(BUILD)
