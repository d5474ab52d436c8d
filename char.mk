# ---- characterisation runs behind the reports (extracted netlists, both corners) ----
# Included from Makefile.  Each run is a stamp in build/char/ so `make -j` runs them side by side;
# each prints progress (cell, corner, point).  `make char` = all of them; `make report` writes reports/.
CHAR_STAMPS := build/char/div2.ok build/char/divn.ok build/char/sabl_charge.ok build/char/sabl_leak.ok \
               build/char/dpa_inv.ok build/char/clkgen.ok build/char/dualrail_ff.ok build/char/floor.ok

char: $(CHAR_STAMPS)

# ---- recorded runs (cedar/char/charrecord.py) ----
# `make charrecord` runs each command of CHAR_RECORDED under strace (the CHAR_TRACE prefix below) and keeps
# per run the digests of what it read and the JSON it wrote: reports/record/.  `make charrestore` checks
# every record against the tree and writes their JSON (stops, writing nothing, on a stale record); CI
# then re-simulates only CHAR_RESIM (the runs whose waveforms the tests read), compares them with their
# records (tests/test_charrecord.py) and simulates again the divide-by-N points whose waveforms are read
# (charspot).  The minimum-frequency searches (floor) and the dual-rail summary always run.
CHAR_TRACE = $(if $(CHAR_RECORD),$(PY) -m cedar.char.charrecord trace $@ --)

# minimum input frequency of the dynamic cells (cedar.char.floor): one downward search per cell and
# corner (tt, ss and the hot fast corner ff_hot), one run folder each.  CI narrows the set (.ci/run exports
# FLOOR_CELLS and FLOOR_CORNERS: two cells at ss); `make report` gathers the full set into reports/floor.json
# (the default is every cell and corner of cedar.char.floor, which `make report` needs: tests/test_floor.py)
FLOOR_CELLS ?= cedar_tspc_div2 cedar_sabl_div2 cedar_tspc_dff cedar_tspc_div16 cedar_presc23 cedar_tdpl_div2 cedar_crtdpl_div2 \
               cedar_tdpl_dff cedar_crtdpl_dff cedar_tdpl_inv cedar_crtdpl_inv cedar_clkgen3
FLOOR_CORNERS ?= tt ss ff_hot
FLOOR_JSON := $(foreach c,$(FLOOR_CELLS),$(foreach k,$(FLOOR_CORNERS),build/char/floor/$(c)_$(k).json))
floor_corner = $(if $(filter %_ff_hot,$(1)),ff_hot,$(lastword $(subst _, ,$(1))))
floor_cell = $(patsubst %_$(call floor_corner,$(1)),%,$(1))
$(FLOOR_JSON): build/char/floor/%.json: $$(call lib_pex,$$(call floor_cell,$$*)_tt) cedar/char/floor.py cedar/char/search.py \
  cedar/char/dpa.py $(wildcard tests/cases/floor_*.cir) | $(VENV_OK)
	@echo "[floor] $(call floor_cell,$*) corner $(call floor_corner,$*) (log $(@:.json=.out))"
	@mkdir -p $(@D); $(PY) -m cedar.char.floor --cells $(call floor_cell,$*) --corners $(call floor_corner,$*) > $(@:.json=.out) 2>&1 \
	  || { tail -20 $(@:.json=.out); exit 1; }
	@tail -1 $(@:.json=.out)
# the generator's bench loads its phases with the two dual-rail gates
$(filter build/char/floor/cedar_clkgen3_%,$(FLOOR_JSON)): build/cedar_tdpl_inv/pex.ok build/cedar_crtdpl_inv/pex.ok
# the flip-flop's energy reference (its reference point alone, both corners: tests/test_libpower.py)
FLOOR_REF := build/char/floor/cedar_tspc_dff_tt_ref.json build/char/floor/cedar_tspc_dff_ss_ref.json
$(FLOOR_REF): build/char/floor/%_ref.json: build/cedar_tspc_dff/pex.ok cedar/char/floor.py | $(VENV_OK)
	@mkdir -p $(@D); $(PY) -m cedar.char.floor --cells $(call floor_cell,$*) --corners $(call floor_corner,$*) --reference-only
build/char/floor.ok: $(FLOOR_JSON) $(FLOOR_REF)
	@touch $@

# divide-by-two sweeps: TSPC, SABL and the kit dfrbp_1 reference, pre-layout and extracted like our
# cells (build/sg13g2_dfrbp_1_pex, cedar.flow.kitref), one session per cell and corner
build/char/div2.ok: build/cedar_tspc_div2/pex.ok build/cedar_sabl_div2/pex.ok build/sg13g2_dfrbp_1_pex/pex.ok | $(VENV_OK)
	$(CHAR_TRACE) $(PY) -m cedar.char.run --cells cedar_tspc_div2 cedar_sabl_div2 sg13g2_dfrbp_1 sg13g2_dfrbp_1_pex --jobs 4
	@touch $@

# divide-by-16 and the 2/3 prescaler (both moduli and switching): one search per cell and corner
DIVN_JSON := $(foreach c,cedar_tspc_div16 cedar_presc23,$(foreach k,tt ss,build/char/$(c)/$(k).json))
$(DIVN_JSON): build/char/%.json: build/$$(firstword $$(subst /, ,$$*))/pex.ok cedar/char/divn.py cedar/char/search.py | $(VENV_OK)
	$(CHAR_TRACE) $(PY) -m cedar.char.divn --cells $(firstword $(subst /, ,$*)) --corners $(lastword $(subst /, ,$*))

build/char/divn.ok: $(DIVN_JSON)
	@touch $@

# supply charge per previous/next data pair: SABL flip-flop and the TSPC static baseline
build/char/sabl_charge.ok: build/cedar_sabl_div2/pex.ok build/cedar_tspc_div2/pex.ok | $(VENV_OK)
	$(CHAR_TRACE) $(PY) cells/cedar_sabl_div2/sabl_charge.py --netlist extracted --corner tt
	$(CHAR_TRACE) $(PY) cells/cedar_sabl_div2/sabl_charge.py --netlist extracted --corner ss
	@touch $@

build/char/sabl_leak.ok: build/cedar_sabl_div2/pex.ok cells/cedar_sabl_div2/sabl_char.py tests/cases/sabl_leak.cir | $(VENV_OK)
	$(CHAR_TRACE) $(PY) cells/cedar_sabl_div2/sabl_char.py tt
	$(CHAR_TRACE) $(PY) cells/cedar_sabl_div2/sabl_char.py ss
	@touch $@

# supply charge per data pair of the TDPL / CRTDPL inverters, balanced (5f/5f) and unbalanced (5f/10f):
# one stamp (JSON) per cell, corner and load, so `make -j` runs them side by side; the waveform is kept
# beside it (tests/test_clkgen.py checks the phases of the extracted generator on it)
DPA_JSON := $(foreach c,cedar_tdpl_inv cedar_crtdpl_inv,$(foreach k,tt ss,$(foreach l,5f 10f,build/char/dpa/$(c)_$(k)_$(l).json)))
dpa_cell = $(word 1,$(subst _tt_, ,$(subst _ss_, ,$(notdir $(1)))))
dpa_corner = $(if $(findstring _tt_,$(notdir $(1))),tt,ss)
dpa_load = $(patsubst %.json,%,$(lastword $(subst _, ,$(notdir $(1)))))
$(DPA_JSON): build/char/dpa/%.json: build/cedar_tdpl_inv/pex.ok build/cedar_crtdpl_inv/pex.ok build/cedar_clkgen3/pex.ok cedar/char/dpa.py | $(VENV_OK)
	@mkdir -p $(@D)
	@echo "[dpa] $(call dpa_cell,$@) corner $(call dpa_corner,$@) loads Y=5f Y_B=$(call dpa_load,$@)"
	$(CHAR_TRACE) $(PY) -m cedar.char.dpa $(call dpa_cell,$@) --corner $(call dpa_corner,$@) --mode extracted --cy 5f \
	  --cyb $(call dpa_load,$@) --json $@ --keep --workdir $(@:.json=)
build/char/dpa_inv.ok: $(DPA_JSON)
	@touch $@

# three-phase generator: phase widths and gaps vs frequency
build/char/clkgen.ok: build/cedar_clkgen3/pex.ok | $(VENV_OK)
	$(CHAR_TRACE) $(PY) cells/cedar_clkgen3/char.py --mode extracted
	@touch $@

# supply charge per previous/next data pair of the data flip-flops (TDPL, CRTDPL; TSPC baseline),
# balanced (Q = Q_B = 2 fF) and unbalanced (Q 8 fF, Q_B 2 fF) loads, both corners: one run per file
FF_CHARGE := $(foreach c,cedar_tdpl_dff cedar_crtdpl_dff cedar_tspc_dff,$(foreach k,tt ss,$(foreach l,balanced unbalanced,build/char/$(c)/charge_$(k)_$(l).json)))
$(FF_CHARGE): build/char/%.json: build/cedar_tdpl_dff/pex.ok build/cedar_crtdpl_dff/pex.ok build/cedar_tspc_dff/pex.ok build/cedar_clkgen3/pex.ok | $(VENV_OK)
	@cell=$$(echo $* | cut -d/ -f1); \
	  k=$$(echo $* | sed 's|.*/charge_||' | cut -d_ -f1); l=$$(echo $* | sed 's|.*_||'); \
	  echo "[ff charge] $$cell corner $$k loads $$l"; \
	  $(CHAR_TRACE) $(PY) -m cedar.char.dualrail_ff_charge $$cell --corner $$k --loads $$l --json $@ > /dev/null
# leakage of the dual-rail divide-by-two slices (CLK stopped low in two states, and high)
FF_LEAK := $(foreach c,cedar_tdpl_div2 cedar_crtdpl_div2,$(foreach k,tt ss,build/char/$(c)/leak_$(k).json))
$(FF_LEAK): build/char/%.json: build/cedar_tdpl_div2/pex.ok build/cedar_crtdpl_div2/pex.ok build/cedar_clkgen3/pex.ok cedar/char/dualrail_ff_leak.py tests/cases/dualrail_ff_leak.cir cedar/views/libbench.py | $(VENV_OK)
	@cell=$$(echo $* | cut -d/ -f1); k=$$(echo $* | sed 's|.*leak_||'); echo "[ff leak] $$cell corner $$k"; \
	  $(CHAR_TRACE) $(PY) -m cedar.char.dualrail_ff_leak $$cell --corner $$k --json $@ > /dev/null

# TDPL / CRTDPL divide-by-two slices clocked by the extracted generator (one stamp per cell and
# corner), then their summary JSON
FF_SWEEP := $(foreach c,cedar_tdpl_div2 cedar_crtdpl_div2,$(foreach k,tt ss,build/char/$(c)/sweep_$(k).json))
$(FF_SWEEP): build/char/%.json: build/cedar_tdpl_div2/pex.ok build/cedar_crtdpl_div2/pex.ok build/cedar_clkgen3/pex.ok cedar/char/dualrail_ff.py | $(VENV_OK)
	$(CHAR_TRACE) $(PY) -m cedar.char.dualrail_ff $(firstword $(subst /, ,$*)) --corner $(subst sweep_,,$(lastword $(subst /, ,$*))) --json $@

# the same slices with ideal phases (the generator's proportions, scaled with the period): their own speed
FF_IDEAL := $(foreach c,cedar_tdpl_div2 cedar_crtdpl_div2,$(foreach k,tt ss,build/char/$(c)/ideal_$(k).json))
$(FF_IDEAL): build/char/%.json: build/cedar_tdpl_div2/pex.ok build/cedar_crtdpl_div2/pex.ok cedar/char/dualrail_ff_ideal.py cedar/char/dualrail_ff.py tests/cases/dualrail_ff_ideal.cir | $(VENV_OK)
	$(CHAR_TRACE) $(PY) -m cedar.char.dualrail_ff_ideal $(firstword $(subst /, ,$*)) --corner $(subst ideal_,,$(lastword $(subst /, ,$*))) --json $@

build/char/dualrail_ff.ok: build/char/clkgen.ok $(FF_SWEEP) $(FF_CHARGE) $(FF_LEAK) $(FF_IDEAL) | $(VENV_OK)
	$(PY) -m cedar.char.dualrail_ff_summary
	@touch $@

# every run that is recorded (reports/record/), the fixed list CI re-simulates, and the divide-by-N
# points simulated again (cedar/char/divn_spot.py)
CHAR_RECORDED := build/char/div2.ok $(DIVN_JSON) build/char/sabl_charge.ok build/char/sabl_leak.ok $(DPA_JSON) \
                 build/char/clkgen.ok $(FF_CHARGE) $(FF_LEAK) $(FF_SWEEP) $(FF_IDEAL)
CHAR_RESIM ?= build/char/div2.ok build/char/dpa/cedar_tdpl_inv_tt_5f.json
CHAR_SPOT := $(DIVN_JSON:%.json=%/spot.json)
.PHONY: charrecord charrestore charspot
charrecord: | $(VENV_OK)
	rm -rf build/charrecord $(CHAR_RECORDED)
	$(MAKE) CHAR_RECORD=1 $(CHAR_RECORDED)
	$(PY) -m cedar.char.charrecord write $(CHAR_RECORDED)
charrestore: | $(VENV_OK)
	$(PY) -m cedar.char.charrecord restore $(filter-out $(CHAR_RESIM),$(CHAR_RECORDED))
charspot: $(CHAR_SPOT)
$(CHAR_SPOT): build/char/%/spot.json: build/char/%.json cedar/char/divn_spot.py cedar/char/failmode.py | $(VENV_OK)
	$(PY) -m cedar.char.divn_spot $(firstword $(subst /, ,$*)) $(lastword $(subst /, ,$*))
