"""Cells, corners and bench settings of the divide-by-two characterisation."""
import os
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases"
BUILD = REPO / "build"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"
KIT = PDK_ROOT / PDK
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
STDCELL_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

# corner name -> (MOS corner lib section, supply V, temperature C): the library's two corners
CORNERS = {
    "tt": ("mos_tt", 1.20, 27.0),
    "ss": ("mos_ss", 1.08, 125.0),
}
# the kit's Liberty of each library corner (a kit cell's pin capacitance where a bench uses that cell)
KIT_LIBERTY = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}


def kit_pin_cap_pf(cell, pin, corner):
    """A kit cell's pin capacitance (pF) from the kit's Liberty of the corner."""
    from cedar import tech
    from cedar.views import libfile as LF
    lib = LF.read(tech.STDCELL / "lib" / f"sg13g2_stdcell_{KIT_LIBERTY[corner]}.lib")
    return float(lib.cell(cell).one("pin", pin).get("capacitance"))


# the hot fast corner of the minimum-input-frequency search (cedar.char.floor): fastest leakage, so
# the highest floor of a dynamic cell; no Liberty is written for it
HOT_FAST = {"ff_hot": ("mos_ff", 1.32, 125.0)}


def corner(name):
    """(MOS lib section, VDD, T) of a corner this project simulates; any other name is an error that
    says which corners exist."""
    table = {**CORNERS, **HOT_FAST}
    if name not in table:
        raise ValueError(f"unknown corner {name!r}: the models are simulated at {', '.join(table)}")
    return table[name]

TSPC = "cedar_tspc_div2"
REF = "sg13g2_dfrbp_1"            # the kit's pre-layout netlist
REF_X = "sg13g2_dfrbp_1_pex"       # the same cell extracted like ours (cedar.flow.kitref): goals are judged on it

WARMUP_CYCLES = 8        # input cycles ignored at the start
CHECK_CYCLES = 64        # consecutive input cycles that must divide correctly
SIM_CYCLES = WARMUP_CYCLES + CHECK_CYCLES + 3
SHORT_CHECK_CYCLES = 8   # the toggle-rate search's short prefix (cedar.char.search: two-level search)
PTS_PER_CYCLE = 50      # max time step = period / this
CLOAD = "2f"             # fixed cap on Q besides the inv_1 input
ENERGY_FREQ = 1e9        # stated frequency for energy and clock-to-Q
LOW_FRAC, HIGH_FRAC = 0.2, 0.8   # valid logic level at the sample point (fraction of VDD)
SAMPLE_FRAC = 0.9        # Q sampled at rising CLK edge + SAMPLE_FRAC * period (just before the next edge)
CLK_LOW_FRAC, CLK_HIGH_FRAC = 0.1, 0.9   # clock at the cell pin must swing past these every cycle


# toggle-rate search per cell: (lowest frequency = ENERGY_FREQ, cap the search must fail below)
SEARCH = {TSPC: (ENERGY_FREQ, 12e9), REF: (ENERGY_FREQ, 6e9), REF_X: (ENERGY_FREQ, 6e9),
          "cedar_sabl_div2": (ENERGY_FREQ, 3.5e9)}
