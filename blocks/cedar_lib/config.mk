# div_chain: a block instantiating every row cell of the CEDAR library with kit cells around.
# Run through blocks/run_block.py (make block), which sets WORK_HOME under build/ and the CDL.
export DESIGN_NAME     = div_chain
export DESIGN_NICKNAME = div_chain
export PLATFORM        = ihp-sg13g2

CEDAR_REPO := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK_DIR  := $(CEDAR_REPO)/blocks/div_chain
CEDAR_CELLS ?= cedar_tspc_div2

# The block is a structural netlist: it is handed to the flow as the synthesis result.
export VERILOG_FILES       = $(BLOCK_DIR)/div_chain.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/div_chain.v
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc

# Our views: LEF from views/lef, GDS from build/<cell>/ (made by `make cells`), Liberty from
# views/lib/<cell>_{tt,ss}.lib once characterised (until then STA has no arcs for our cells).
export ADDITIONAL_LEFS      = $(CEDAR_REPO)/views/lef/cedar.lef
export ADDITIONAL_GDS       = $(foreach c,$(CEDAR_CELLS),$(CEDAR_REPO)/build/$(c)/$(c).gds)
export ADDITIONAL_TYP_LIBS  = $(wildcard $(foreach c,$(CEDAR_CELLS),$(CEDAR_REPO)/views/lib/$(c)_tt.lib))
export ADDITIONAL_SLOW_LIBS = $(wildcard $(foreach c,$(CEDAR_CELLS),$(CEDAR_REPO)/views/lib/$(c)_ss.lib))
# kit CDL + our xschem CDLs (written by run_block.py); used by write_cdl for the block netlist
export CDL_FILE ?= $(WORK_HOME)/cells.cdl

# Small core: own PDN (kit pdn.tcl needs ~100 um), no 17.5 um ring margin.
export DIE_AREA   = 0 0 40 40
export CORE_AREA  = 6 6 34 34
export PDN_TCL    = $(BLOCK_DIR)/pdn.tcl
export PLACE_DENSITY = 0.45
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export DONT_USE_CELLS += sg13g2_decap_4 sg13g2_decap_8
# tiny block: no timing/routability-driven global placement iterations (minutes for nothing)
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
