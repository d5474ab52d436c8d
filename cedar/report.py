"""Datasheets from the characterisation JSONs: python -m cedar.report

Writes reports/<cell>.md of cedar_tspc_div2 and of the kit reference sg13g2_dfrbp_1 (pre-layout, and
extracted like our cells: sg13g2_dfrbp_1_pex), and reports/comparison.md (TSPC against the extracted
reference, the goals; against the pre-layout one, for information). Plots (PNG) go to build/char/<cell>/, never into reports/.
Area: prBoundary (GDS layer 189/4) of build/<cell>/<cell>.gds; for the kit reference, of the kit GDS.
"""
import json
import math
import struct
import sys
from pathlib import Path

from cedar.char import config as C
from cedar.char import failmode, floor

REPORTS = C.REPO / "reports"
PRB = (189, 4)
KIT_GDS = C.KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
GOAL_SPEED, GOAL_AREA = 2.5, 0.25


# ---------------------------------------------------------------- GDS prBoundary
def _real8(b):
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:8], "big") / float(1 << 56)
    return sign * mant * 16.0 ** exp


def gds_boundary(path, cell, layer=PRB):
    """(width_um, height_um, area_um2) of the bounding box of the layer's boundaries in structure `cell`."""
    data = Path(path).read_bytes()
    i, dbu_m, cur, pts, el, lay, dt = 0, None, None, [], None, None, None
    while i + 4 <= len(data):
        n, rt, dtp = struct.unpack(">HBB", data[i:i + 4])
        if n < 4:
            break
        body = data[i + 4:i + n]
        i += n
        if rt == 0x03:                       # UNITS
            dbu_m = _real8(body[8:16])
        elif rt == 0x06:                     # STRNAME
            cur = body.rstrip(b"\0").decode()
        elif rt == 0x08:                     # BOUNDARY
            el, lay, dt = "b", None, None
        elif rt == 0x0D and el:              # LAYER
            lay = struct.unpack(">h", body[:2])[0]
        elif rt == 0x0E and el:              # DATATYPE
            dt = struct.unpack(">h", body[:2])[0]
        elif rt == 0x10 and el and cur == cell and (lay, dt) == layer:   # XY
            xy = struct.unpack(f">{len(body)//4}i", body)
            pts += list(zip(xy[0::2], xy[1::2]))
        elif rt == 0x11:                     # ENDEL
            el = None
    if not pts or dbu_m is None:
        return None
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    s = dbu_m * 1e6
    w, h = (max(xs) - min(xs)) * s, (max(ys) - min(ys)) * s
    return round(w, 4), round(h, 4), round(w * h, 4)


def area_of(cell):
    if cell in (C.REF, C.REF_X):
        gds, src, cell = KIT_GDS, "kit GDS prBoundary (189/4)", C.REF
    else:
        gds, src = C.BUILD / cell / f"{cell}.gds", f"build/{cell}/{cell}.gds prBoundary (189/4)"
    if not gds.is_file():
        return None, f"no layout yet ({gds.name} missing)"
    b = gds_boundary(gds, cell)
    if b is None:
        return None, f"no prBoundary 189/4 in {cell} of {gds.name}"
    return b, src


# ---------------------------------------------------------------- helpers
def load(cell):
    """{corner: JSON of cedar.char.run}; a missing corner is an error naming the file."""
    out = {}
    for k in C.CORNERS:
        p = C.BUILD / "char" / cell / f"{k}.json"
        if not p.is_file():
            sys.exit(f"ERROR: report: {p.relative_to(C.REPO)} missing (run make char)")
        out[k] = json.loads(p.read_text())
    return out


def ghz(f):
    return "–" if f is None else f"{f/1e9:.2f} GHz"


def fj(e):
    return "–" if e is None or (isinstance(e, float) and math.isnan(e)) else f"{e*1e15:.1f} fJ"


def ps(t):
    return "–" if t is None else f"{t*1e12:.1f} ps"


def fmax_txt(r):
    s = ghz(r["fmax_hz"]) if r["fmax_hz"] else f"< {ghz(r['freqs'][0])}"
    if r["first_fail"] is None:
        s = f">= {s} (top of the sweep: no failure seen)"
    if r["fmax_driver_limited"]:
        s += " (lower bound: clock driver limits)"
    if r["fmax_any_pass_hz"] and r["fmax_any_pass_hz"] != r["fmax_hz"]:
        s += f"; isolated pass up to {ghz(r['fmax_any_pass_hz'])}"
    return s


def plot(cell, res):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return None
    fig, ax = plt.subplots(figsize=(8, 1.2 + 0.8 * len(res)))
    for y, (k, r) in enumerate(res.items()):
        for p in r["points"]:
            col = "tab:green" if p["pass"] else ("tab:orange" if not p.get("clock_ok") else "tab:red")
            ax.plot(p["f"] / 1e9, y, "s", color=col, ms=6)
    ax.set_yticks(range(len(res)), [f"{k} ({r['vdd']} V, {r['temp']:g} C)" for k, r in res.items()])
    ax.set_xscale("log")
    ax.set_xlabel("input frequency (GHz)")
    ax.set_title(f"{cell}: divides by 2 for {C.CHECK_CYCLES} cycles? green pass, red fail, orange fail with clock not full swing")
    ax.title.set_fontsize(8)
    fig.tight_layout()
    out = C.BUILD / "char" / cell / "fsweep.png"
    fig.savefig(out, dpi=100)
    plt.close(fig)
    return out


def cell_table(res):
    rows = [("corner", lambda r: f"{r['corner']} ({r['moslib']}, {r['vdd']} V, {r['temp']:g} C)"),
            ("netlist", lambda r: r["netlist_kind"]),
            ("max toggle rate (input)", fmax_txt),
            ("first failing frequency", lambda r: f"{ghz(r['first_fail']['f'])}: {r['first_fail']['reason']}" if r["first_fail"] else "none in sweep"),
            ("above the top frequency (the search's failing runs, cedar.char.failmode)",
             lambda r: failmode.summary(r["cell"], r["corner"]).split(": ", 1)[1]),
            ("clock full swing at cell pin up to", lambda r: ghz(r["driver_full_swing_max_hz"])),
            (f"energy / input cycle, cell, @ {ghz(C.ENERGY_FREQ)}", lambda r: fj(r["at_energy_freq"].get("energy_cell_J"))),
            (f"energy / input cycle, clock driver, @ {ghz(C.ENERGY_FREQ)}", lambda r: fj(r["at_energy_freq"].get("energy_clkdrv_J"))),
            ("energy / input cycle, cell, @ max rate", lambda r: fj((r["at_fmax"] or {}).get("energy_cell_J"))),
            (f"clock-to-Q @ {ghz(C.ENERGY_FREQ)} (50 %): Q rise / Q fall / mean",
             lambda r: " / ".join(ps(r["at_energy_freq"].get(k)) for k in ("tcq_rise_s", "tcq_fall_s", "tcq_s"))),
            (f"CLK 10-90 % rise at cell pin @ {ghz(C.ENERGY_FREQ)}", lambda r: ps(r["at_energy_freq"].get("clk_tr_at_pin_s")))]
    ks = list(res)
    lines = ["| | " + " | ".join(ks) + " |", "|---|" + "---|" * len(ks)]
    for name, fn in rows:
        lines.append(f"| {name} | " + " | ".join(str(fn(res[k])) for k in ks) + " |")
    return "\n".join(lines)


def bench_text(res):
    r0 = next(iter(res.values()))
    b = r0["bench"]
    return "\n".join([
        "Bench `tests/cases/div2_sweep.cir` (cell fragment `tests/cases/dut_<cell>.cir`), one ngspice session per corner;",
        f"input frequency by {r0.get('fmax_method', 'a fixed grid')}:",
        f"- clock: {b['clock']}; the cell's own supply VDUT is measured alone;",
        f"- load on Q: {b['load']};",
        f"- pass/fail, edge by edge: after {b['warmup_cycles']} warm-up input cycles, {b['sample']}; "
        f"{b['check_cycles']} consecutive input cycles must each flip Q (valid level at every sample);",
        f"- clock quality check: {b['clock_full_swing']} (a failure without it is the driver's, not the cell's);",
        "- max toggle rate: highest simulated frequency of the unbroken passing run starting at the lowest frequency;",
        f"- energy: {b['energy_includes']}; integrated over the {b['check_cycles']} checked cycles (edge to edge) / cycles;",
        "- clock-to-Q: rising CLK 50 % at the cell pin to Q 50 %, averaged over the checked cycles.",
    ])


def write_cell(cell, res):
    png = plot(cell, res)
    area, src = area_of(cell)
    md = [f"# {cell} datasheet", "",
          "Generated by `python -m cedar.report` from `build/char/%s/<corner>.json` (`python -m cedar.char.run`)." % cell, "",
          bench_text(res), "", cell_table(res), "",
          "Area: " + (f"{area[0]} x {area[1]} um = {area[2]} um2 ({src})" if area else src), "",
          f"Pass/fail plot (generated, not committed): `{png.relative_to(C.REPO)}`" if png else "Plot: matplotlib missing, not drawn", ""]
    if cell == C.TSPC:
        refx, ref = load(C.REF_X), load(C.REF)
        md += ["## Reference sg13g2_dfrbp_1 (toggle: D = Q_N, RESET_B high; same bench)", "",
               "Extracted from the kit's GDS by the same klayout-pex step as our cells (`cedar.flow.kitref`):", "",
               cell_table(refx), "", "The kit's pre-layout netlist, for comparison:", "", cell_table(ref), ""]
        ra, rsrc = area_of(C.REF)
        md += ["Area: " + (f"{ra[0]} x {ra[1]} um = {ra[2]} um2 ({rsrc})" if ra else rsrc), ""]
        md += ["## Goal (extracted against extracted)", "", goal_table(res, refx), "",
               "The same goals against the kit's pre-layout netlist (information):", "", goal_table(res, ref, info=True), ""]
    if cell in floor.CELLS:
        md += floor.datasheet_lines(cell)
    (REPORTS / f"{cell}.md").write_text("\n".join(md))
    return REPORTS / f"{cell}.md"


def goal_table(t, r, info=False):
    """Goals of the TSPC divider against reference results r; info=True: a second table for
    information (its 'met?' column reads 'info', so it is not a goal of reports/unmet.md)."""
    ta, _ = area_of(C.TSPC)
    ra, _ = area_of(C.REF)
    ref_kind = next(iter(r.values()))["netlist_kind"]
    lines = [f"| goal | corner | TSPC | dfrbp_1 ({ref_kind}) | ratio | met? |", "|---|---|---|---|---|---|"]
    for k in t:
        if k not in r:
            continue
        a, b = t[k], r[k]
        if a["fmax_hz"] and b["fmax_hz"]:
            q = a["fmax_hz"] / b["fmax_hz"]
            lb = a["fmax_driver_limited"]
            met = "yes" if q >= GOAL_SPEED else ("not shown (TSPC lower bound, driver-limited)" if lb else "no")
            lines.append(f"| toggle rate >= {GOAL_SPEED}x | {k} | {ghz(a['fmax_hz'])}{' (lower bound)' if lb else ''} | {ghz(b['fmax_hz'])} | {q:.2f}x | {met} |")
        else:
            lines.append(f"| toggle rate >= {GOAL_SPEED}x | {k} | {ghz(a['fmax_hz'])} | {ghz(b['fmax_hz'])} | – | no data |")
        ea, eb = a["at_energy_freq"].get("energy_cell_J"), b["at_energy_freq"].get("energy_cell_J")
        lines.append(f"| less energy / cycle (cell) @ {ghz(C.ENERGY_FREQ)} | {k} | {fj(ea)} | {fj(eb)} | {ea/eb:.2f}x | {'yes' if ea < eb else 'no'} |")
        ca = ea + a["at_energy_freq"].get("energy_clkdrv_J")
        cb = eb + b["at_energy_freq"].get("energy_clkdrv_J")
        lines.append(f"| (info) cell + clock driver @ {ghz(C.ENERGY_FREQ)} | {k} | {fj(ca)} | {fj(cb)} | {ca/cb:.2f}x | {'yes' if ca < cb else 'no'} |")
    if ta and ra:
        q = ta[2] / ra[2]
        lines.append(f"| area <= {GOAL_AREA:g} x | – | {ta[2]} um2 | {ra[2]} um2 | {q:.3f}x | {'yes' if q <= GOAL_AREA else 'no'} |")
    else:
        lines.append(f"| area <= {GOAL_AREA:g} x | – | {'no layout' if not ta else ta[2]} | {ra[2] if ra else '–'} | – | not measurable yet |")
    if info:
        lines = lines[:2] + [l[:l.rstrip(" |").rfind("| ") + 2] + "info: " + l[l.rstrip(" |").rfind("| ") + 2:]
                             for l in lines[2:]]
    return "\n".join(lines)


def out_dir(argv, default, prog):
    """The report folder of a writer's command line `[--out DIR]` (default: reports/); exits on anything else."""
    args = list(sys.argv[1:] if argv is None else argv)
    if args[:1] == ["--out"] and len(args) == 2:
        return Path(args[1])
    if args:
        sys.exit(f"usage: python -m {prog} [--out DIR]")
    return default


def main(argv=None):
    global REPORTS
    REPORTS = out_dir(argv, REPORTS, "cedar.report")
    t, r, rx = load(C.TSPC), load(C.REF), load(C.REF_X)
    REPORTS.mkdir(parents=True, exist_ok=True)
    done = []
    for cell, res in ((C.TSPC, t), (C.REF, r), (C.REF_X, rx)):
        done.append(write_cell(cell, res))
    md = ["# TSPC divide-by-two vs sg13g2_dfrbp_1 toggle", "",
          f"TSPC netlist: {next(iter(t.values()))['netlist_kind']}; reference: the kit's sg13g2_dfrbp_1 layout "
          f"extracted by the same step ({next(iter(rx.values()))['netlist_kind']}, `cedar.flow.kitref`: "
          "measurement only), and its pre-layout netlist beside it.", "",
          bench_text(t), "", "## Extracted against extracted (the goals)", "", goal_table(t, rx), "",
          "## Against the kit's pre-layout netlist (information)", "", goal_table(t, r, info=True), ""]
    (REPORTS / "comparison.md").write_text("\n".join(md))
    done.append(REPORTS / "comparison.md")
    for p in done:
        print(f"wrote {p}")


if __name__ == "__main__":
    main()
