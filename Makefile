# CEDAR: custom cells for IHP SG13G2 -- build, sign-off and characterisation.
#   make          cells -> drc -> lvs -> pex -> char -> report   (make -j works)
#   make test     pytest (rebuilds the cells from source, DRC/LVS, damaged-copy checks)
# Adding a cell: a folder cells/<cell>/ (<cell>.sch, <cell>.sym, layout.py) + its name in CELLS.

# ngspice's OpenMP threads spin while they wait: two ngspice runs on a 2-core machine then crawl
# (measured: 0 sweep points in 30 s pinned to 2 cores; 16-17 with a passive wait policy).  Our runs
# are parallel per job (make -j, --jobs), so one thread each, and waiting threads sleep.
export OMP_NUM_THREADS := 1
export OMP_WAIT_POLICY := PASSIVE

# `make` alone fills every core (the README's first command): without a -j of the caller's, as many
# jobs as this process may use cores (nproc obeys OMP_NUM_THREADS, which is exported as 1: ask without it)
NPROC := $(shell env -u OMP_NUM_THREADS nproc)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(NPROC)
endif

# LIB_CELLS: the library's cells, i.e. those that also have all views (LEF, tt/ss Liberty, Verilog)
# and are placed and routed in the OpenROAD block; a cell joins it when its views are complete.
LIB_CELLS ?= cedar_tspc_div2 cedar_sabl_div2 cedar_tspc_dff cedar_tspc_div16 cedar_clkgen3 cedar_tdpl_inv cedar_crtdpl_inv cedar_presc23 cedar_tdpl_dff cedar_crtdpl_dff cedar_tdpl_div2 cedar_crtdpl_div2
# CELLS: every cell signed off (layout from source, kit DRC incl. abutment arrays, LVS, extraction).
CELLS ?= cedar_tspc_div2 cedar_sabl_div2 cedar_tdpl_inv cedar_crtdpl_inv cedar_clkgen3 cedar_tspc_dff cedar_tspc_div16 cedar_presc23_ctl cedar_presc23 cedar_tdpl_dff cedar_crtdpl_dff cedar_tdpl_div2 cedar_crtdpl_div2

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
PYTHON_EXE ?= /opt/eda/bin/python3
PYTHONPATH := $(CURDIR)
export PDK_ROOT PDK KLAYOUT_PATH PYTHON_EXE PYTHONPATH

PYTHON3 ?= python3
PY312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV := .venv
VENV_PEX := .venv-pex
PY := $(VENV)/bin/python
VENV_OK := $(VENV)/.ok
VENV_PEX_OK := $(VENV_PEX)/.ok
# only what the project imports; klayout pip = the version of the kit tools' Python
PIP_PKGS := numpy matplotlib pytest pytest-xdist klayout==0.30.12
KPEX_PKGS := klayout-pex==0.6.12

FLOW_SRC := $(wildcard cedar/flow/*.py)
GEN_SRC := $(wildcard cedar/tech.py cedar/draw.py cedar/rowgen.py cedar/draw_dualrail.py cells/*/layout.py)

.PHONY: all test cells drc lvs pex char report clean venv release
.PHONY: placement
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cells drc lvs pex char liberty report

venv: $(VENV_OK) $(VENV_PEX_OK)

$(VENV_OK):
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q $(PIP_PKGS)
	touch $@

$(VENV_PEX_OK):
	$(PY312) -m venv $(VENV_PEX)
	$(VENV_PEX)/bin/pip install -q $(KPEX_PKGS)
	touch $@

# ---- per-cell steps (stamp files build/<cell>/<step>.ok; logs build/<cell>/<step>.log) ----
cells: $(CELLS:%=build/%/gds.ok) $(CELLS:%=build/%/netlist.ok)
drc:   $(CELLS:%=build/%/drc.ok)
lvs:   $(CELLS:%=build/%/lvs.ok)
pex:   $(CELLS:%=build/%/pex.ok)

build/%/gds.ok: cells/%/layout.py $(GEN_SRC) | $(VENV_OK)
	@mkdir -p build/$*
	$(PY) cells/$*/layout.py build/$*/$*.gds
	@test -s build/$*/$*.gds
	@touch $@

build/%/netlist.ok: cells/$$*/$$*.sch cedar/flow/netlist.py cedar/flow/common.py | $(VENV_OK)
	$(PY) -m cedar.flow.netlist $*
	@touch $@

build/%/drc.ok: build/%/gds.ok $(FLOW_SRC) | $(VENV_OK)
	$(PY) -m cedar.flow.drc $*
	@touch $@

build/%/lvs.ok: build/%/gds.ok build/%/netlist.ok $(FLOW_SRC) | $(VENV_OK)
	$(PY) -m cedar.flow.lvs $*
	@touch $@

build/%/pex.ok: build/%/gds.ok build/%/netlist.ok $(FLOW_SRC) | $(VENV_OK) $(VENV_PEX_OK)
	$(PY) -m cedar.flow.pex $*
	@touch $@

# the kit reference sg13g2_dfrbp_1 extracted by the same klayout-pex step (measurement only)
build/sg13g2_dfrbp_1_pex/pex.ok: cedar/flow/kitref.py cedar/flow/pex.py | $(VENV_OK) $(VENV_PEX_OK)
	$(PY) -m cedar.flow.kitref
	@touch $@

# placement safety of the library: every pair of LIB_CELLS (and with kit inv_1 / dfrbp_1) abutted
# in a row and in adjacent rows, all orientations: one kit DRC + net extraction (build/placement/)
placement: $(LIB_CELLS:%=build/%/gds.ok) | $(VENV_OK)
	$(PY) -m cedar.flow.placement $(LIB_CELLS)

# ---- characterisation and report (cedar.char / cedar.report) ----

report: char | $(VENV_OK)
	$(PY) -m cedar.char.floor --summary
	$(PY) -m cedar.report
	$(PY) -m cedar.study
	$(PY) -m cedar.datasheet

# `make test` first makes every run the tests read (each a stamp, side by side under make -j): the
# characterisation behind the reports (char.mk: its recorded runs written from reports/record by
# charrestore, which stops on a stale record; the fixed list CHAR_RESIM, the floor searches and the
# divide-by-N points whose waveforms are read simulated), the OpenROAD block and the Liberty files of the
# fixed list LIB_RESIM re-simulated (views.mk; the others' runs are read from their records,
# views/lib/record); then pytest runs its files in parallel (pytest-xdist, one file per worker: files
# share their fixtures).  No test repeats a run of these: the tests read their JSON.  test_signoff
# rebuilds every cell from source.
TEST_JOBS ?= $(NPROC)
test: venv cells pex
	$(MAKE) charrestore
	$(MAKE) char charspot block libresim
	$(PY) -m pytest -q -n $(TEST_JOBS) --dist loadfile --durations=40 tests

clean:
	rm -rf build .pytest_cache

# a release is tagged only when reports/unmet.md holds no row (make release VERSION=x.y)
release:
	@rows=$$(grep -c '^| ' reports/unmet.md); rows=$$((rows - 1)); \
	if [ $$rows -gt 0 ]; then echo "release refused: reports/unmet.md holds $$rows unmet figure(s)"; exit 1; fi; \
	test -n "$(VERSION)" || { echo "release: set VERSION=x.y"; exit 1; }; \
	git tag -a "v$(VERSION)" -m "CEDAR $(VERSION)"

# library views, kit-cell XOR, OpenROAD block (separate file, separate owner)
include views.mk
include char.mk
