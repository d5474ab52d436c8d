# ---- library views, kit-cell XOR and the OpenROAD block (owner: views/block) ----
# Included from the end of Makefile; uses its CELLS, PY, VENV_OK and exported kit variables.
.PHONY: views lef verilog xor block block-signoff

views: lef verilog

# views/lef/<cell>.lef + views/lef/cedar.lef from build/<cell>/<cell>.gds and the schematic
lef: cells | $(VENV_OK)
	$(PY) -m cedar.views.lef $(LIB_CELLS)

# views/verilog/<cell>.v; the specify delays need views/lib/<cell>_tt.lib (fails loudly without)
verilog: | $(VENV_OK)
	$(PY) -m cedar.views.verilog $(LIB_CELLS)

# Activ/GatPoly/Metal1 XOR of every cell against every kit sg13g2_stdcell cell
xor: cells | $(VENV_OK)
	$(PY) -m cedar.flow.xor $(CELLS)

# ORFS run of blocks/<BLOCK> into build/block/, then kit DRC + LVS on the merged GDS
BLOCK ?= cedar_lib
block: cells lef | $(VENV_OK)
	$(PY) blocks/run_block.py $(BLOCK)

# views/lib/<cell>_{tt,ss}.lib from ngspice on the extracted netlists (cedar/views/liberty.py, ~2 jobs)
.PHONY: liberty
liberty: pex char | $(VENV_OK)
	$(PY) -m cedar.views.liberty --cells-from "$(LIB_CELLS)"
