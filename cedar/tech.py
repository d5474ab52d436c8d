"""SG13G2 facts the generators need, read from the kit at import time, plus the CEDAR slice template.

Nothing here is a copy of a kit number: layers come from the kit's KLayout layer properties
(sg13g2.lyp), design rules from the DRC deck's sg13g2_tech_default.json, the row site from the
standard-cell LEF.  The slice template (our own choices) is at the bottom and documented in
docs/slice-template.md.
"""
import json
import os
import re
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
STDCELL_GDS = STDCELL / "gds" / "sg13g2_stdcell.gds"
STDCELL_LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
TECH_LEF = STDCELL / "lef" / "sg13g2_tech.lef"
STDCELL_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
STDCELL_CDL = STDCELL / "cdl" / "sg13g2_stdcell.cdl"


def _read_layers():
    text = (KLAYOUT_TECH / "sg13g2.lyp").read_text()
    layers = {}
    for name, src in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text):
        m = re.match(r"(\d+)/(\d+)", src)
        if m:
            layers[name] = (int(m.group(1)), int(m.group(2)))
    return layers


LAYERS = _read_layers()  # e.g. LAYERS["Metal1.drawing"] == (8, 0)


def layer(name):
    """Kit layer by its short name: 'Metal1' -> Metal1.drawing, 'Metal1.pin', 'Metal1.text'..."""
    return LAYERS[name if "." in name else name + ".drawing"]


_DECK = json.loads((KLAYOUT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())
RULES = _DECK["drc_rules"]
GRID = RULES["grid"]          # manufacturing grid (um): every drawn coordinate is a multiple of it


# The deck's JSON names Metal2..Metal5 rules 'Mn_*' and Via2..Via4 rules 'Vn_*'; the endcap
# enclosures of a via by the metal above (M2.c1, M3.c1 in the rule manual) share the value
# of the via-below endcap rule Vn_c1 in this JSON.
_ALIAS = {"M2.c1": "Vn_c1", "M3.c1": "Vn_c1", "V2.c1": "Vn_c1"}


def rule(name):
    """Design rule value in um, by the rule manual's name ('M1.b', 'M2.c', 'V2.a')."""
    if name in _ALIAS:
        return RULES[_ALIAS[name]]
    key = name.replace(".", "_")
    if key not in RULES and key[:2] in ("M2", "M3", "M4", "M5"):
        key = "Mn" + key[2:]
    if key not in RULES and key[:2] in ("V2", "V3", "V4"):
        key = "Vn" + key[2:]
    return RULES[key]


def _read_site():
    text = STDCELL_LEF.read_text()
    m = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    return float(m.group(1)), float(m.group(2))


SITE_W, ROW_H = _read_site()  # 0.48 x 3.78 um


def _read_rail_width():
    """Width of the kit's Metal1 supply rails, from sg13g2_inv_1's VSS pin in the LEF."""
    text = STDCELL_LEF.read_text()
    macro = text[text.index("MACRO sg13g2_inv_1"):]
    pin = macro[macro.index("PIN VSS"):]
    x0, y0, x1, y1 = map(float, re.search(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", pin).groups())
    return round(y1 - y0, 3)


RAIL_W = _read_rail_width()  # 0.44 um, centred on y = 0 (VSS) and y = ROW_H (VDD)

# ---------------------------------------------------------------- CEDAR slice template
# Geometry every CEDAR slice shares (um).  See docs/slice-template.md.
DBU = 0.001
TRACK = ROW_H / 9                       # 0.42 um
# Edge layers lined up with the kit's cells so that slices abut kit cells on either side.
NWELL_Y = (1.75, ROW_H + RAIL_W / 2 + 0.17)    # 1.75 .. 4.17, x extended by NW.e past each edge
NWELL_EXT = rule("NW.e")                       # 0.24
PSD_P_Y = (1.76, 3.60)                         # pSD over the PMOS region
PSD_EDGE_EXT = 0.07                            # pSD extended past each cell edge, as the kit's cells
TAP_H = 0.30                                   # tap Activ strip under each rail (y +-0.15 about the rail)
# Device rows
NMOS_Y0 = 0.48                                 # NMOS Activ bottom (pSD.j: 0.30 from the ptap pSD); top = NMOS_Y0 + w
PMOS_Y1 = 3.26                                 # PMOS Activ top; bottom = PMOS_Y1 - w
# Placement safety (docs/slice-template.md): a shape on Metal2 or above stays at least half the
# layer's minimum spacing inside the cell's left/right edge, so two cells abutting in any
# orientation keep the full spacing; and at least the layer's full minimum spacing off the rail
# bands (RAIL_W wide about y = 0 and y = ROW_H), where the kit's power grid (ORFS pdn.tcl) drops
# its Via1..TopVia1 stacks on the Metal1 rails.
def _snap_up(v, grid=GRID):
    import math
    return round(math.ceil(v / grid - 1e-6) * grid, 3)


UPPER_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
EDGE_GAP = {m: _snap_up(rule(r) / 2) for m, r in
            (("Metal2", "M2.b"), ("Metal3", "M3.b"), ("Metal4", "M4.b"), ("Metal5", "M5.b"),
             ("TopMetal1", "TM1.b"), ("TopMetal2", "TM2.b"))}
RAIL_GAP = {m: _snap_up(RAIL_W / 2 + 2 * g) for m, g in EDGE_GAP.items()}
UPPER_Y = (RAIL_GAP["Metal2"], round(ROW_H - RAIL_GAP["Metal2"], 3))   # 0.43 .. 3.35 for Metal2/3
M2_MIN_LEN = _snap_up(rule("M2.d") / rule("M2.a"))                      # 0.72: M2.d area at M2.a width

# Clock spine: vertical Metal3 tracks between the rail bands (UPPER_Y); slices that share phases
# (stacks, the three-phase generator and its slices) are joined by a composer that draws the
# bridges.  Phase k sits at SPINE_X0 + k * SPINE_PITCH.
SPINE_X0 = 0.96
SPINE_PITCH = 0.48
SPINE_W = 0.20
SPINE_NAMES = ("PHI0", "PHI1", "PHI2", "PHI3")  # TSPC uses PHI0 as its clock input (pin CLK)
# Data points: Metal2 stubs ending EDGE_GAP["Metal2"] inside the cell edge, data in near the left
# edge and data out near the right edge (a composer bridges the gap between abutted slices), both
# centred at DATA_Y (over the PMOS row, above
# the gate-contact band, so that the Metal2 tracks of the band stay free inside a slice).
DATA_Y = 3.00
DATA_W = 0.20


def spine_x(k):
    return SPINE_X0 + k * SPINE_PITCH
