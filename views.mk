# ---- library views, kit-cell XOR and the OpenROAD block (owner: views/block) ----
# Included from the end of Makefile; uses its CELLS, PY, VENV_OK and exported kit variables.
.PHONY: views lef verilog xor block block-signoff

views: lef verilog

# views/lef/<cell>.lef of every cell in CELLS + views/lef/cedar.lef (LIB_CELLS) from build/<cell>/<cell>.gds
# and the schematic (a file is rewritten only when its text changes)
lef: cells | $(VENV_OK)
	$(PY) -m cedar.views.lef $(CELLS)

# views/verilog/<cell>.v; the specify delays need views/lib/<cell>_tt.lib (fails loudly without)
verilog: | $(VENV_OK)
	$(PY) -m cedar.views.verilog $(LIB_CELLS)

# Activ/GatPoly/Metal1 XOR of every cell against every kit sg13g2_stdcell cell
xor: cells | $(VENV_OK)
	$(PY) -m cedar.flow.xor $(CELLS)

# ORFS run of blocks/<BLOCK> into build/block/, then kit DRC + LVS + STA on the merged GDS; the stamp
# is its summary, written whether stages pass or not: tests/test_block.py reads it and fails on a
# failed stage.  Rerun when a cell, a view or the block changes.
BLOCK ?= cedar_lib
BLOCK_SUMMARY := build/block/$(BLOCK)/summary.json
block: $(BLOCK_SUMMARY)
$(BLOCK_SUMMARY): $(CELLS:%=build/%/gds.ok) $(CELLS:%=build/%/netlist.ok) $(wildcard views/lef/*.lef views/lib/*.lib blocks/*.py blocks/$(BLOCK)/*) | $(VENV_OK)
	@mkdir -p build/block; rm -f $@
	@echo "[block $(BLOCK)] ORFS flow, DRC, LVS, STA (log build/block/$(BLOCK).log)"
	-$(PY) blocks/run_block.py $(BLOCK) > build/block/$(BLOCK).log 2>&1
	@tail -12 build/block/$(BLOCK).log
	@test -s $@ || { echo "[block $(BLOCK)] no summary written"; exit 1; }

# views/lib/<cell>_<corner>.lib from ngspice on the extracted netlists (cedar/views/liberty.py): one make
# stamp per file (build/lib/<cell>_<corner>.ok, not the committed file itself, so that a rule reading
# views/lib, such as the block's, never remakes it), side by side under `make -j`; remade when the cell's
# extraction or a recipe changes; each file is checked by cedar.views.libcheck as it is written
LIB_STAMPS := $(foreach c,$(LIB_CELLS),$(foreach k,tt ss,build/lib/$(c)_$(k).ok))
LIB_SRC := $(wildcard cedar/views/liberty*.py cedar/views/libbench.py cedar/views/libfile.py tests/cases/lib_*.cir) \
           cedar/spec.py docs/spec.md reports/floor.json cedar/char/config.py cedar/char/dpa.py \
           cedar/char/divn.py cedar/char/dualrail_ff.py
.PHONY: liberty
liberty: $(LIB_STAMPS)
$(LIB_STAMPS): build/lib/%.ok: $$(call lib_pex,$$*) $(LIB_SRC) | $(VENV_OK)
	$(PY) -m cedar.views.liberty $(call lib_cell,$*) --corners $(call lib_corner,$*)
	$(PY) -m cedar.views.libcheck views/lib/$*.lib
	@mkdir -p $(@D); touch $@
# the same files regenerated into build/lib/regen (not views/lib) for CI's comparison with the committed
# ones (tests/test_liberty.py): one make job per file, beside the characterisation
# (the longest first, so that make -j starts them first: the prescaler's ss file is the critical path of CI,
# the dual-rail flip-flops with their setup/hold searches the next)
LIB_FIRST := cedar_presc23 cedar_tspc_div16 cedar_tdpl_dff cedar_crtdpl_dff
LIB_REGEN := $(foreach c,$(filter $(LIB_FIRST),$(LIB_CELLS)) $(filter-out $(LIB_FIRST),$(LIB_CELLS)),$(foreach k,ss tt,build/lib/regen/$(c)_$(k).lib))
.PHONY: libregen
libregen: $(LIB_REGEN)
$(LIB_REGEN): build/lib/regen/%.lib: $$(call lib_pex,$$*) $(LIB_SRC) | $(VENV_OK)
	@mkdir -p $(@D); echo "[libregen] $(call lib_cell,$*) corner $(call lib_corner,$*) (log $(@D)/$*.log)"
	$(PY) -m cedar.views.liberty $(call lib_cell,$*) --corners $(call lib_corner,$*) --out-dir build/lib/regen > build/lib/regen/$*.log 2>&1 || { tail -20 build/lib/regen/$*.log; exit 1; }
lib_corner = $(lastword $(subst _, ,$(1)))
lib_cell = $(patsubst %_$(call lib_corner,$(1)),%,$(1))
# a dual-rail cell is driven by the extracted generator: its Liberty needs both extractions
lib_pex = build/$(call lib_cell,$(1))/pex.ok $(if $(filter cedar_clkgen3 cedar_tdpl_% cedar_crtdpl_%,$(call lib_cell,$(1))),build/cedar_clkgen3/pex.ok)
# (the floor search's dual-rail slices too: cedar.char.floor)
# every delay / transition table of each committed Liberty file measured on a bench of its own
# (cedar/views/libxref.py, no code shared with the recipes): build/lib/xref/<cell>_<corner>.json, one make
# job per file beside the regeneration; tests/test_liberty_xref.py compares the files with them
LIB_XREF := $(foreach c,$(LIB_CELLS),$(foreach k,ss tt,build/lib/xref/$(c)_$(k).json))
.PHONY: libxref
libxref: $(LIB_XREF)
$(LIB_XREF): build/lib/xref/%.json: $$(call lib_pex,$$*) views/lib/%.lib cedar/views/libxref.py cedar/char/config.py | $(VENV_OK)
	@mkdir -p $(@D); echo "[libxref] $(call lib_cell,$*) corner $(call lib_corner,$*) (log $(@D)/$*.log)"
	$(PY) -m cedar.views.libxref $(call lib_cell,$*) $(call lib_corner,$*) --out $@ > build/lib/xref/$*.log 2>&1 || { tail -20 build/lib/xref/$*.log; exit 1; }
# and each single-clock file's CLK limits on a limit bench of its own (cedar/views/xref_limits.py):
# build/lib/xref/<cell>_<corner>_limits.json; tests/test_liberty_xref_limits.py
XREF_LIMIT_CELLS := cedar_tspc_div2 cedar_sabl_div2 cedar_tspc_dff cedar_tspc_div16 cedar_presc23 cedar_clkgen3
LIB_XREF_LIMITS := $(foreach c,$(filter $(XREF_LIMIT_CELLS),$(LIB_CELLS)),$(foreach k,ss tt,build/lib/xref/$(c)_$(k)_limits.json))
libxref: $(LIB_XREF_LIMITS)
$(LIB_XREF_LIMITS): build/lib/xref/%_limits.json: $$(call lib_pex,$$*) views/lib/%.lib cedar/views/xref_limits.py cedar/views/libxref.py cedar/char/config.py docs/spec.md | $(VENV_OK)
	@mkdir -p $(@D); echo "[libxref] CLK limits of $(call lib_cell,$*) corner $(call lib_corner,$*) (log $(@D)/$*_limits.log)"
	$(PY) -m cedar.views.xref_limits $(call lib_cell,$*) $(call lib_corner,$*) --out $@ > build/lib/xref/$*_limits.log 2>&1 || { tail -20 build/lib/xref/$*_limits.log; exit 1; }
# and each file's leakage per state on a leakage bench of its own (cedar/views/xref_leak.py):
# build/lib/xref/<cell>_<corner>_leak.json; tests/test_liberty_xref_leak.py
LIB_XREF_LEAK := $(foreach c,$(LIB_CELLS),$(foreach k,ss tt,build/lib/xref/$(c)_$(k)_leak.json))
libxref: $(LIB_XREF_LEAK)
$(LIB_XREF_LEAK): build/lib/xref/%_leak.json: $$(call lib_pex,$$*) views/lib/%.lib cedar/views/xref_leak.py cedar/views/libxref.py cedar/char/config.py docs/spec.md | $(VENV_OK)
	@mkdir -p $(@D); echo "[libxref] leakage of $(call lib_cell,$*) corner $(call lib_corner,$*) (log $(@D)/$*_leak.log)"
	$(PY) -m cedar.views.xref_leak $(call lib_cell,$*) $(call lib_corner,$*) --out $@ > build/lib/xref/$*_leak.log 2>&1 || { tail -20 build/lib/xref/$*_leak.log; exit 1; }
# and the data pins' setup / hold of the sequential cells on a constraint bench of its own
# (cedar/views/xref_constraint.py): build/lib/xref/<cell>_<corner>_constraint.json;
# tests/test_liberty_xref_constraint.py
XREF_CONSTRAINT_CELLS := cedar_tspc_dff cedar_presc23 cedar_tdpl_inv cedar_crtdpl_inv cedar_tdpl_dff cedar_crtdpl_dff cedar_tdpl_div2 cedar_crtdpl_div2
LIB_XREF_CONSTRAINT := $(foreach c,$(filter $(XREF_CONSTRAINT_CELLS),$(LIB_CELLS)),$(foreach k,ss tt,build/lib/xref/$(c)_$(k)_constraint.json))
libxref: $(LIB_XREF_CONSTRAINT)
$(LIB_XREF_CONSTRAINT): build/lib/xref/%_constraint.json: $$(call lib_pex,$$*) views/lib/%.lib cedar/views/xref_constraint.py cedar/views/libxref.py cedar/char/config.py docs/spec.md | $(VENV_OK)
	@mkdir -p $(@D); echo "[libxref] setup / hold of $(call lib_cell,$*) corner $(call lib_corner,$*) (log $(@D)/$*_constraint.log)"
	$(PY) -m cedar.views.xref_constraint $(call lib_cell,$*) $(call lib_corner,$*) --out $@ > build/lib/xref/$*_constraint.log 2>&1 || { tail -20 build/lib/xref/$*_constraint.log; exit 1; }
# ---- recorded Liberty runs (cedar/views/librecord.py) ----
# The 24 files' regeneration and benches above take about 620 CPU-minutes, beyond CI's 60 minutes on two
# cores.  `make librecord` runs each of them once under strace (about 80 minutes on 8 cores) and keeps, per
# file, the digests of every file each run read and what it gave: views/lib/record/<cell>_<corner>.json.
# The tests read the measurements from those records, and fail where a record's inputs, tools or Liberty
# file are not today's (tests/test_librecord.py).  CI re-simulates a fixed list of files on every run,
# LIB_RESIM (one file of the divide-by-two recipe, one of the dual-rail family driven by the extracted
# generator), and their fresh outputs must equal the records.
# the runs of one file (each writes lib_out): the regeneration, its delay / transition and leakage benches,
# and the CLK limit and setup / hold benches where the cell has them
lib_runs = liberty libxref leak $(if $(filter $(XREF_LIMIT_CELLS),$(call lib_cell,$(1))),limits) $(if $(filter $(XREF_CONSTRAINT_CELLS),$(call lib_cell,$(1))),constraint)
lib_out = $(if $(filter liberty,$(2)),build/lib/regen/$(1).lib,build/lib/xref/$(1)$(if $(filter libxref,$(2)),,_$(2)).json)
LIB_STEMS := $(foreach c,$(filter $(LIB_FIRST),$(LIB_CELLS)) $(filter-out $(LIB_FIRST),$(LIB_CELLS)),$(foreach k,ss tt,$(c)_$(k)))
LIB_RECORDS := $(LIB_STEMS:%=build/lib/record/%.ok)
LIB_RECORD_SRC := $(wildcard cedar/views/*.py cedar/char/*.py cedar/sim/*.py) cedar/spec.py docs/spec.md \
                  reports/floor.json $(wildcard tests/cases/lib_*.cir)
.PHONY: librecord libresim
librecord: $(LIB_RECORDS)
$(LIB_RECORDS): build/lib/record/%.ok: $$(call lib_pex,$$*) views/lib/%.lib $(LIB_RECORD_SRC) | $(VENV_OK)
	@mkdir -p build/lib/record; echo "[librecord] $* ($(strip $(call lib_runs,$*)); log build/lib/record/$*.log)"
	@for r in $(call lib_runs,$*); do $(PY) -m cedar.views.librecord trace $* $$r >> build/lib/record/$*.log 2>&1 \
	  || { tail -20 build/lib/record/$*.log; exit 1; }; done
	$(PY) -m cedar.views.librecord write $* --runs $(call lib_runs,$*)
	@touch $@
# the fixed list CI re-simulates (views.mk's own rules above); tests/test_librecord.py compares them
LIB_RESIM ?= cedar_sabl_div2_tt cedar_crtdpl_inv_tt
libresim: $(foreach s,$(LIB_RESIM),$(foreach r,$(call lib_runs,$(s)),$(call lib_out,$(s),$(r))))
