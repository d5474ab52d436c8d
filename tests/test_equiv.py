"""Equivalence of each cell's Verilog model with its extracted netlist, cycle by cycle (issue 3).

The same stimulus drives both: the extracted netlist's run is the characterisation's own (`make char`:
the lowest frequency of each toggle-rate search, always run with the full check and kept
as build/char/<cell>/<corner>/sweep_<f>.dat; in CI the divide-by-N point is that of the search's deck
simulated again, `make charspot`, its verdict and energy compared with the record: tests/test_charrecord.py; the clock through the kit driver chain; for the
prescaler, MC switched between the moduli); the clock (and MC) edges it produced are measured at the
cell pins and replayed with the same times into the Verilog model in Icarus (`iverilog -gspecify`,
model delays from the typical Liberty).  Q is sampled
in both at every rising clock edge + 0.9 period.  The power-up state of a divider is undefined in
silicon and in the model alike, so the two sequences are aligned once, on the first 3 x modulus
samples (offset 0..modulus-1 of the model); after that every sample must agree.
Corners: tt and ss (the model carries tt delays; at 1 GHz / 0.5 GHz the sample point is far from
both edges).
"""
import json
import subprocess

import numpy as np
import pytest

from cedar.char import analyse, bench, divn
from cedar.char import config as C

REPO = C.REPO
# the lowest frequency of each cell's toggle-rate search (cedar.char.config.SEARCH, cedar.char.divn.CELLS)
DIV2 = {c: C.SEARCH[c][0] for c in ("cedar_tspc_div2", "cedar_sabl_div2")}
DIVN = {c: divn.CELLS[c]["search"][0] for c in ("cedar_tspc_div16", "cedar_presc23")}
MOD = {"cedar_tspc_div2": 2, "cedar_sabl_div2": 2, "cedar_tspc_div16": 16, "cedar_presc23": 3}


def char_run(cell, corner, f):
    """The characterisation's full-check run of `cell` at `f` (`make char`, or the divide-by-N point of `make charspot`)."""
    js = C.BUILD / "char" / cell / f"{corner}.json"
    assert js.is_file(), f"{js} missing: make char"
    pts = [p for p in json.loads(js.read_text())["points"] if p["f"] == f and p.get("check", "full") == "full"]
    assert pts and pts[0]["pass"], f"{cell} {corner}: no passing full-check point at {f / 1e9:g} GHz in {js}"
    dat = C.BUILD / "char" / cell / corner / f"sweep_{bench.freq_token(f)}.dat"
    assert dat.is_file(), f"{dat} missing: make char"
    return analyse.load(dat), C.CORNERS[corner][1]


def verilog_run(cell, d, vdd, f, wd):
    t = d["time"]
    rise = analyse.crossings(t, d["v(clk)"], 0.5 * vdd, True)
    fall = analyse.crossings(t, d["v(clk)"], 0.5 * vdd, False)
    ev = [(x, "clk", 1) for x in rise] + [(x, "clk", 0) for x in fall]
    if "v(mc)" in d:
        ev += [(x, "mc", 1) for x in analyse.crossings(t, d["v(mc)"], 0.5 * vdd, True)]
        ev += [(x, "mc", 0) for x in analyse.crossings(t, d["v(mc)"], 0.5 * vdd, False)]
        mc0 = int(d["v(mc)"][0] > 0.5 * vdd)
    ev.sort()
    samples = [x + 0.9 / f for x in rise]
    lines = ["`timescale 1ps/1ps", "module tb; reg clk = 0; reg mc = 0; wire q;"]
    ports = ".CLK(clk), .Q(q)" + (", .MC(mc)" if cell == "cedar_presc23" else "")
    lines.append(f"{cell} u({ports});")
    if "v(mc)" in d:
        lines.append(f"initial mc = {mc0};")
    body, now = [], 0
    for x, sig, v in ev:
        ps = int(round(x * 1e12))
        body.append(f"  #{ps - now} {sig} = {v};")
        now = ps
    lines += ["initial begin", *body, "end"]
    body, now = [], 0
    for x in samples:
        ps = int(round(x * 1e12))
        body.append(f"  #{ps - now} $display(\"S %b\", q);")
        now = ps
    lines += ["initial begin", *body, "  $finish;", "end", "endmodule"]
    (wd / "tb.v").write_text("\n".join(lines) + "\n")
    models = sorted((REPO / "views" / "verilog").glob("*.v"))
    subprocess.run(["iverilog", "-gspecify", "-DCEDAR_INIT0", "-o", str(wd / "sim"), str(wd / "tb.v"),
                    *map(str, models)], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(wd / "sim")], capture_output=True, text=True, check=True).stdout
    vq = [l.split()[1] for l in out.splitlines() if l.startswith("S ")]
    sq = np.interp(samples, t, d["v(q)"])
    sp = ["0" if v < 0.2 * vdd else "1" if v > 0.8 * vdd else "x" for v in sq]
    return sp, vq


def compare(sp, vq, mod, skip):
    """Align once (model offset 0..mod-1 on the first 3*mod compared samples), then demand equality."""
    sp, n = sp[skip:], min(len(sp) - skip, len(vq) - skip - mod)
    for off in range(mod):
        ref = vq[skip + off: skip + off + n]
        if sp[:3 * mod] == ref[:3 * mod]:
            bad = [i for i in range(n) if sp[i] != ref[i]]
            return off, bad, n
    return None, list(range(n)), n


from cedar.views.lef import all_cells  # noqa: E402

# the library's cells (LIB_CELLS: all views) that are clocked dividers with a Verilog model to compare
EQUIV_CELLS = [c for c in all_cells() if c in DIV2 or c in DIVN]


def test_every_library_divider_is_compared():
    assert "cedar_tspc_div2" in EQUIV_CELLS and "cedar_sabl_div2" in EQUIV_CELLS, EQUIV_CELLS


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", EQUIV_CELLS)
def test_model_agrees_with_extracted(cell, corner, tmp_path):
    f = DIV2.get(cell) or DIVN[cell]
    d, vdd = char_run(cell, corner, f)
    sp, vq = verilog_run(cell, d, vdd, f, tmp_path)
    skip = 40 if cell == "cedar_tspc_div16" else 8
    off, bad, n = compare(sp, vq, MOD[cell], skip)
    assert off is not None, f"no alignment of model and netlist: spice {''.join(sp[skip:skip+30])} model {''.join(vq[skip:skip+30])}"
    assert not bad, f"{len(bad)} of {n} samples differ, first at {bad[0] + skip}"
    assert n >= (64 if cell not in DIVN else 300)


def test_comparison_catches_a_wrong_model(tmp_path):
    """Damaged copy: a model that divides by 3 where the netlist divides by 2 must not agree."""
    d, vdd = char_run("cedar_tspc_div2", "tt", DIV2["cedar_tspc_div2"])
    sp, _ = verilog_run("cedar_tspc_div2", d, vdd, DIV2["cedar_tspc_div2"], tmp_path)
    wrong = ["1" if k % 3 == 0 else "0" for k in range(len(sp))]
    off, bad, n = compare(sp, wrong, 3, 8)
    assert off is None or bad
