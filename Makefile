# irqsync-macro: build, sign off and test the synchroniser cell library.
#   make            venv + every cell's GDS (build/gds), its LEF (cells/<name>/), kit reports, the merged
#                   library (lib/) and the default bank macro (64x2, reset low: build/macro, macro/*.lef)
#   make test       grid checker, rule reader, DRC, LVS, XOR and fault tests (docs/gates.md: each gate's fixed list)
#   make xbench     the independent bench's fixed list into reports/xbench/ (hours); make xcheck SEED=<text>: the score
SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
NPROC   := $(shell nproc)
STAMP   := $(VENV)/.installed
export PDK ?= ihp-sg13g2

.PHONY: all venv cells lef reports drc lvs xor fingerprints grid test ci-seconds clean
all: cells lef reports lib macro

$(STAMP): pyproject.toml
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: PDK_ROOT must point at a folder holding ihp-sg13g2"; exit 2; }
	@echo "[venv] creating $(VENV) and installing pinned dependencies"
	@$(PYTHON) -m venv $(VENV)
	@# a setuptools with bdist_wheel in the venv itself: tests/test_install.py builds the wheel offline
	@$(VENV)/bin/pip install -q --upgrade pip "setuptools==84.2.1"
	@$(VENV)/bin/pip install -q -e .
	@touch $@
venv: $(STAMP)

cells: $(STAMP)
	@$(PY) -m irqsync.cells --out build/gds

lef: cells
	@$(PY) -m irqsync.views.lef build/gds/irqsync_*.gds

reports: lef
	@$(PY) -m irqsync.kit.facts > /dev/null && echo "[report] reports/kit_facts.md"
	@$(PY) -m irqsync.kit.m2pitch > /dev/null && echo "[report] reports/m2_pitch.md"
	@$(PY) -m irqsync.views.cellreport > /dev/null && echo "[report] reports/cells.md"
	@$(PY) -m irqsync.verify.grid --edges-report

grid: cells
	@$(PY) -m irqsync.verify.grid build/gds/irqsync_*.gds

drc: cells
	@$(PY) -m irqsync.verify.drc --mp $(NPROC)

lvs: cells
	@$(PY) -m irqsync.verify.lvs -j $(NPROC)

xor: cells
	@$(PY) -m irqsync.verify.xor

# A deliberate geometry change rewrites tests/cases/fingerprints/ with this target, in the same commit.
fingerprints: $(STAMP)
	@$(PY) -m irqsync.verify.fingerprint --write

# one worker per core; work units handed out longest first (tests/conftest.py), the run's JUnit XML
# with each test's CPU seconds in build/test-junit.xml (make ci-seconds makes the order's table of it)
test: cells
	@$(PY) -m pytest -n $(NPROC) --dist loadgroup --no-loadscope-reorder -q --durations=10 \
	  --junitxml=build/test-junit.xml tests

ci-seconds:
	@test -f build/test-junit.xml || { echo "error: no build/test-junit.xml: run make test first" >&2; exit 2; }
	@$(PY) tests/ci_seconds.py build/test-junit.xml > tests/cases/ci/seconds.tsv && echo "[order] tests/cases/ci/seconds.tsv"

clean:
	rm -rf build

# Views: the merged library (lib/, or build/lib/ for a merged file over 50 KB) and the
# one-page datasheets cells/<name>/<name>.md (+ .png when build/char holds clock-to-Q samples).
.PHONY: lib datasheets
lib: $(STAMP)
	@$(PY) -m irqsync.views.merge

datasheets: $(STAMP)
	@$(PY) -m irqsync.views.datasheet

# ---- the tiler: a synchroniser bank as a macro into build/macro, its LEF also in macro/
CHANNELS  ?= 64
DEPTH     ?= 2
RESET     ?= low
DRIVE     ?= 1
RESETSYNC ?= 2
.PHONY: macro
macro: $(STAMP)
	@$(PY) -m irqsync.macro --channels "$(CHANNELS)" --depth "$(DEPTH)" --reset "$(RESET)" \
	  --drive "$(DRIVE)" --resetsync "$(RESETSYNC)" --out build/macro --lef-dir macro --build-leaves

# Gray pointer synchroniser (BITS 2..8) for an async FIFO, tiled by the bank tiler into build/macro
BITS ?= 4
.PHONY: gray
gray: $(STAMP)
	@$(PY) -m irqsync.macro.gray --bits "$(BITS)" --depth "$(DEPTH)" --drive "$(DRIVE)" --out build/macro --build-leaves

# ORFS block with every cell of ours (+ bank macro): the flow (irqsync.block.flow), then its sign-off,
# STA typ/slow, kit LVS and DRC of 6_final.gds (irqsync.verify.block, which runs the flow first)
.PHONY: block
block: cells
	@test -n "$$FLOW_HOME" -a -f "$$FLOW_HOME/Makefile" || { echo "error: FLOW_HOME must point at OpenROAD-flow-scripts' flow/"; exit 2; }
	@$(PY) -m irqsync.verify.block --cores $(NPROC)

# Magic RC extraction of every built cell (+ the kit's sg13g2_dfrbp_1) into build/pex, then
# ngspice characterisation at typ/slow/fast on every core (build/char/*.json, progress on stderr),
# the per-cell Liberty files cells/<name>/<name>__<corner>.lib and reports/performance.md.
.PHONY: pex char
pex: cells
	@$(PY) -m irqsync.extract -j $(NPROC)

char: pex
	@IRQSYNC_JOBS=$(NPROC) $(PY) -m irqsync.char
	@$(PY) -m irqsync.views.liberty
	@$(PY) -m irqsync.char.report

# tag HEAD v$(VERSION), refused (one line, exit 1) while reports/not_met.md in HEAD holds a row
VERSION ?=
.PHONY: release
release: $(STAMP)
	@$(PY) -m irqsync.release --version "$(VERSION)"

# The independent bench. xbench: its fixed list (every entry of every clocked cell at every corner,
# one fixed point each) into the committed report reports/xbench/ (+ reports/xbench.md), which
# tests/test_xbench.py holds to the committed Liberty; hours of ngspice, JOBS at a time.
# xcheck: the score, extra points drawn from SEED (any text), judged the same way; gates nothing.
JOBS ?= $(NPROC)
SEED ?=
.PHONY: xbench xcheck
xbench: cells
	@$(PY) -m irqsync_xbench --jobs "$(JOBS)" --report reports/xbench

xcheck: $(STAMP)
	@test -n "$(SEED)" || { echo "error: make xcheck needs SEED=<any text> (the same text draws the same points)" >&2; exit 2; }
	@$(MAKE) -s cells
	@$(PY) -m irqsync_xbench.xcheck --seed "$(SEED)" --jobs "$(JOBS)"
