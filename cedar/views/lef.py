"""LEF block abstracts generated from a cell's GDS (and pin directions from its xschem schematic).

    python -m cedar.views.lef [cell ...]          write views/lef/<cell>.lef (default: every cell of the
                                                  Makefile's CELLS) and views/lef/cedar.lef (LIB_CELLS)
    python -m cedar.views.lef --check [cell ...]  committed LEF == regenerated, and LEF vs layout check

Rules (issue 3):
- SIZE from the top cell's prBoundary; CLASS CORE, SITE CoreSite, SYMMETRY X Y.
- A pin is a shape on a metal's pin layer (Metal1.pin, Metal2.pin, Metal3.pin) carrying a text on
  that metal's text layer; its PORT holds those pin-layer shapes and the drawn polygons of the same
  metal that touch them (the same conductor: left in OBS they would wall the pin in, and the router
  found no access point to a short pin label on a longer wire).
- VDD / VSS are USE POWER / GROUND (SHAPE ABUTMENT: the rails); every other pin is USE SIGNAL with
  the direction of the schematic's ipin / opin / iopin.
- Every other drawing shape on a routing metal (Metal1..TopMetal2) goes to OBS.
Layer numbers come from cedar.tech (the kit's .lyp), never retyped.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as kdb

from cedar import tech

REPO = Path(__file__).resolve().parents[2]
LEF_DIR = REPO / "views" / "lef"
LIB_NAME = "cedar"
# every routing metal of the kit: a shape on any of them is a pin or an obstruction to the router
METALS = ("Metal1",) + tech.UPPER_METALS
POWER = {"VDD": "POWER", "VSS": "GROUND"}
DIR_OF = {"ipin": "INPUT", "opin": "OUTPUT", "iopin": "INOUT"}
SYM_DIR = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}

HEADER = ("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n")


class ViewError(RuntimeError):
    pass


def _li(ly: kdb.Layout, name: str) -> int:
    l, d = tech.layer(name)
    return ly.layer(l, d)


def pin_directions(cell: str, cells_dir: Path | None = None) -> dict[str, str]:
    """Pin -> LEF direction from cells/<cell>/<cell>.sch (ipin/opin/iopin), checked against the .sym."""
    d = (cells_dir or REPO / "cells") / cell
    sch = (d / f"{cell}.sch").read_text()
    dirs = {}
    for kind, lab in re.findall(r"^C \{(ipin|opin|iopin)\.sym\}[^{]*\{[^}]*\blab=([^\s}]+)", sch, re.M):
        dirs[lab] = DIR_OF[kind]
    if not dirs:
        raise ViewError(f"{cell}: no ipin/opin/iopin in {cell}.sch")
    sym = d / f"{cell}.sym"
    if sym.exists():
        sdirs = {n: SYM_DIR[k] for n, k in re.findall(r"^B 5 [^{]*\{name=(\S+) dir=(\w+)", sym.read_text(), re.M)}
        if sdirs != dirs:
            raise ViewError(f"{cell}: pin directions differ between .sch {dirs} and .sym {sdirs}")
    return dirs


def _on(poly: kdb.Polygon, t: kdb.Text) -> bool:
    """Text origin inside or on the edge of the polygon."""
    return poly.inside(kdb.Point(t.x, t.y))


def _boxes(region: kdb.Region) -> list[kdb.Box]:
    """Rectilinear region -> sorted list of rectangles (horizontal trapezoid decomposition)."""
    out = []
    for poly in region.merged().each():
        for p in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not p.is_box():
                raise ViewError(f"non-rectilinear shape {p}")
            out.append(p.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def abstract(cell: str, gds: Path | None = None, cells_dir: Path | None = None) -> dict:
    """Read the layout and return {'name', 'size': (w, h) dbu, 'dbu', 'pins': {...}, 'obs': {...}}."""
    gds = Path(gds or REPO / "build" / cell / f"{cell}.gds")
    if not gds.exists():
        raise ViewError(f"{gds} missing: run `make cells` first")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ViewError(f"{gds}: no cell {cell}")
    if top.child_cells():
        # hierarchical cell: its ports are the top cell's own labels and pin shapes; the children's
        # labels, pin shapes and boundaries are internal, drop them before flattening
        for ci in top.called_cells():
            for li in ly.layer_indexes():
                info = ly.get_info(li)
                if info.datatype in (2, 25) or (info.layer, info.datatype) in ((63, 0), (189, 4)):
                    ly.cell(ci).shapes(li).clear()
        top.flatten(-1, True)
    bnd = kdb.Region(top.begin_shapes_rec(_li(ly, "prBoundary.boundary")))
    if bnd.count() != 1 or not bnd.is_box():
        raise ViewError(f"{cell}: expected one prBoundary box, got {bnd.count()}")
    bb = bnd.bbox()
    if bb.left != 0 or bb.bottom != 0:
        raise ViewError(f"{cell}: prBoundary {bb} not at the origin")
    dirs = pin_directions(cell, cells_dir)
    pins: dict[str, dict] = {}
    obs: dict[str, list] = {}
    for metal in METALS:
        pin_reg = kdb.Region(top.begin_shapes_rec(_li(ly, f"{metal}.pin"))).merged()
        texts = kdb.Texts(top.begin_shapes_rec(_li(ly, f"{metal}.text")))
        draw = kdb.Region(top.begin_shapes_rec(_li(ly, metal))).merged()
        owner: dict[int, str] = {}   # index of a drawn polygon -> the pin whose pin shape it carries
        draw_polys = list(draw.each())
        for poly in pin_reg.each():
            names = {t.string for t in texts.each() if _on(poly, t)}
            if len(names) != 1:
                raise ViewError(f"{cell}: {metal}.pin shape {poly.bbox()} has labels {sorted(names)} (need one)")
            name = names.pop()
            if name not in dirs:
                raise ViewError(f"{cell}: layout pin {name} is not a schematic pin {sorted(dirs)}")
            p = pins.setdefault(name, {"direction": dirs[name], "use": POWER.get(name, "SIGNAL"), "ports": {}})
            port = p["ports"].setdefault(metal, kdb.Region())
            port.insert(poly)
            # the drawn metal carrying this pin shape is the same conductor: it joins the PORT
            pr = kdb.Region(poly)
            for i, dp in enumerate(draw_polys):
                if kdb.Region(dp).interacting(pr).count():
                    if owner.setdefault(i, name) != name:
                        raise ViewError(f"{cell}: {metal} shape {dp.bbox()} carries pins {owner[i]} and {name}")
                    port.insert(dp)
        for t in texts.each():
            if not any(_on(poly, t) for poly in pin_reg.each()):
                raise ViewError(f"{cell}: label {t.string} on {metal}.text is not on a {metal}.pin shape")
        ported = kdb.Region([dp for i, dp in enumerate(draw_polys) if i in owner])
        rest = draw - ported - pin_reg
        if rest.count():
            obs[metal] = _boxes(rest)
    missing = set(dirs) - set(pins)
    if missing:
        raise ViewError(f"{cell}: schematic pins {sorted(missing)} have no shape on a pin layer")
    for name, p in pins.items():
        p["ports"] = {m: _boxes(r) for m, r in p["ports"].items()}
    return {"name": cell, "size": (bb.width(), bb.height()), "dbu": ly.dbu, "pins": pins, "obs": obs}


def _um(v: int, dbu: float) -> str:
    s = f"{v * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _rect(b: kdb.Box, dbu: float) -> str:
    return "RECT " + " ".join(_um(v, dbu) for v in (b.left, b.bottom, b.right, b.top)) + " ;"


def macro_text(a: dict) -> str:
    dbu, (w, h), n = a["dbu"], a["size"], a["name"]
    out = [f"MACRO {n}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {n} 0 0 ;",
           f"  SIZE {_um(w, dbu)} BY {_um(h, dbu)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    order = sorted(a["pins"], key=lambda k: (k in POWER, k))
    for name in order:
        p = a["pins"][name]
        out += [f"  PIN {name}", f"    DIRECTION {p['direction']} ;", f"    USE {p['use']} ;"]
        if name in POWER:
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for metal in METALS:
            if metal in p["ports"]:
                out.append(f"      LAYER {metal} ;")
                out += ["        " + _rect(b, dbu) for b in p["ports"][metal]]
        out += ["    END", f"  END {name}"]
    if a["obs"]:
        out.append("  OBS")
        for metal in METALS:
            if metal in a["obs"]:
                out.append(f"    LAYER {metal} ;")
                out += ["      " + _rect(b, dbu) for b in a["obs"][metal]]
        out.append("  END")
    out.append(f"END {n}")
    return "\n".join(out) + "\n"


def cell_lef(a: dict) -> str:
    return (f"# {a['name']}: generated by cedar/views/lef.py from the cell's GDS and schematic; do not edit\n"
            + HEADER + macro_text(a) + "\nEND LIBRARY\n")


def library_lef(abstracts: list[dict]) -> str:
    names = ", ".join(a["name"] for a in abstracts)
    return (f"# {LIB_NAME} library LEF ({names}): generated by cedar/views/lef.py; do not edit\n"
            + HEADER + "\n".join(macro_text(a) for a in abstracts) + "\nEND LIBRARY\n")


# ---------------------------------------------------------------- LEF vs layout check
def parse_lef(text: str) -> dict:
    """Minimal LEF reader for our own macros: {macro: {'size':(w,h), 'pins':{n:{dir,use,ports:[(layer,(x0,y0,x1,y1))]}}, 'obs':[...]}}"""
    macros = {}
    cur = pin = None
    section = None
    layer = None
    for raw in text.splitlines():
        t = raw.split("#")[0].strip().rstrip(";").strip()
        if not t:
            continue
        w = t.split()
        if w[0] == "MACRO":
            cur = macros.setdefault(w[1], {"size": None, "pins": {}, "obs": []})
            section = "macro"
        elif cur is None:
            continue
        elif w[0] == "SIZE":
            cur["size"] = (float(w[1]), float(w[3]))
        elif w[0] == "PIN":
            pin = cur["pins"].setdefault(w[1], {"direction": None, "use": None, "ports": []})
            section = "pin"
        elif w[0] == "DIRECTION" and section == "pin":
            pin["direction"] = w[1]
        elif w[0] == "USE" and section == "pin":
            pin["use"] = w[1]
        elif w[0] == "OBS":
            section = "obs"
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT":
            r = (layer, tuple(float(v) for v in w[1:5]))
            (pin["ports"] if section == "pin" else cur["obs"]).append(r)
        elif w[0] == "END" and len(w) > 1 and w[1] == (cur and next((k for k, v in macros.items() if v is cur), None)):
            cur = None
    return macros


def check_lef_vs_layout(lef_text: str, cell: str, gds: Path | None = None) -> list[str]:
    """Every LEF pin rectangle must lie on the layout's pin-layer shape of the same name (and layer),
    every layout pin must be covered by the LEF's, SIZE must equal the prBoundary, and every OBS
    rectangle must lie on that layer's drawn metal.  Returns a list of problems (empty = pass)."""
    a = abstract(cell, gds)
    dbu = a["dbu"]
    macros = parse_lef(lef_text)
    if cell not in macros:
        return [f"{cell}: no MACRO in LEF"]
    m = macros[cell]
    errs = []
    to_dbu = lambda v: int(round(v / dbu))
    size = tuple(to_dbu(v) for v in m["size"] or (0, 0))
    if size != tuple(a["size"]):
        errs.append(f"{cell}: LEF SIZE {m['size']} != prBoundary {a['size'][0] * dbu} x {a['size'][1] * dbu}")
    if set(m["pins"]) != set(a["pins"]):
        errs.append(f"{cell}: LEF pins {sorted(m['pins'])} != layout pins {sorted(a['pins'])}")
    for name, lp in m["pins"].items():
        if name not in a["pins"]:
            continue
        ap = a["pins"][name]
        if lp["direction"] != ap["direction"] or lp["use"] != ap["use"]:
            errs.append(f"{cell}.{name}: LEF {lp['direction']}/{lp['use']} != {ap['direction']}/{ap['use']}")
        for metal in set(ap["ports"]) | {l for l, _ in lp["ports"]}:
            lay = kdb.Region(ap["ports"].get(metal, []))
            lef = kdb.Region([kdb.Box(*(to_dbu(v) for v in r)) for l, r in lp["ports"] if l == metal])
            off = (lef - lay).merged()
            if off.count():
                errs.append(f"{cell}.{name}: LEF {metal} port off the layout pin shape by {off.area() * dbu * dbu:.4f} um2 at {off.bbox()}")
            uncovered = (lay - lef).merged()
            if uncovered.count():
                errs.append(f"{cell}.{name}: layout {metal}.pin shape not in LEF port ({uncovered.bbox()})")
    for metal in METALS:
        lay = kdb.Region(a["obs"].get(metal, []))
        lef = kdb.Region([kdb.Box(*(to_dbu(v) for v in r)) for l, r in m["obs"] if l == metal])
        if (lef ^ lay).merged().count():
            errs.append(f"{cell}: OBS on {metal} differs from the layout ({(lef ^ lay).merged().bbox()})")
    return errs


def _make_list(name: str) -> list[str]:
    m = re.search(rf"^{name}\s*\?=\s*(.*)$", (REPO / "Makefile").read_text(), re.M)
    if not m:
        raise ViewError(f"no {name} list in the Makefile")
    return m.group(1).split()


def all_cells() -> list[str]:
    """LIB_CELLS from the Makefile: the library's cells (all views; placed in the block).  CELLS,
    a superset, are the cells signed off (DRC/LVS/PEX) whether or not their views are complete."""
    return _make_list("LIB_CELLS")


def signed_cells() -> list[str]:
    """CELLS from the Makefile: every cell signed off.  Each has a LEF of its own (a placer given any
    of them must see the layout as it is); the library LEF cedar.lef holds LIB_CELLS only."""
    return _make_list("CELLS")


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    check = "--check" in argv
    cells = [a for a in argv if not a.startswith("-")] or signed_cells()
    unknown = [c for c in cells if c not in signed_cells()]
    if unknown:
        raise ViewError(f"not in the Makefile's CELLS: {' '.join(unknown)}")
    abstracts = {c: abstract(c) for c in cells}
    texts = {LEF_DIR / f"{c}.lef": cell_lef(a) for c, a in abstracts.items()}
    # the library LEF: LIB_CELLS, written (and checked) when every one of them is among `cells`
    if all(c in abstracts for c in all_cells()):
        texts[LEF_DIR / f"{LIB_NAME}.lef"] = library_lef([abstracts[c] for c in all_cells()])
    if check:
        bad = []
        for path, text in texts.items():
            if not path.exists() or path.read_text() != text:
                bad.append(f"{path.relative_to(REPO)} differs from the regenerated LEF")
        for c in cells:
            p = LEF_DIR / f"{c}.lef"
            if p.exists():
                bad += check_lef_vs_layout(p.read_text(), c)
        for b in bad:
            print("LEF FAIL:", b)
        print("LEF check:", "FAIL" if bad else "PASS", f"({len(cells)} cells)")
        return 1 if bad else 0
    LEF_DIR.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        if not path.exists() or path.read_text() != text:
            path.write_text(text)
            print("wrote", path.relative_to(REPO))
    return 0


if __name__ == "__main__":
    sys.exit(main())
