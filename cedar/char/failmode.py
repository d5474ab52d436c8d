"""How a divider fails above its top frequency, read from the toggle-rate search's own failing runs
(build/char/<cell>/<corner>/{short,sweep}_<f>.dat, cedar.char.search): for each checked segment of the
run (divide-by-2 for the divide-by-two slices, the divide-by-16, the prescaler's divide-by-3 / 2 / 3
segments), the output either

  stops         - fewer than two rising Q edges in the segment (Q stuck, at a level or in between),
  wrong ratio   - Q keeps toggling but its mean period is not the set modulus (a PLL locks wrong),
  late / levels - the set modulus, but Q misses the valid levels or the sampling instant.

Two failing points are read: the first one above the highest pass (within the search's 1 %) and the
first coarse-step failure (the x1.4 step that ended the coarse search), i.e. just above and well above.
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from cedar.sim import wave

REPO = Path(__file__).resolve().parents[2]
CORNER_VDD = {"tt": 1.20, "ss": 1.08}


def windows(cell: str, check: str) -> list[tuple[int, int, int]]:
    """(modulus, first input cycle, last input cycle) checked by the run of `check` ('short' / 'full')."""
    from cedar.char import config as C, divn
    if cell in divn.CELLS:
        return divn.plan(cell, divn.SHORT_OUT_CYCLES if check == "short" else divn.OUT_CYCLES)[0]
    n = C.SHORT_CHECK_CYCLES if check == "short" else C.CHECK_CYCLES
    return [(2, C.WARMUP_CYCLES, C.WARMUP_CYCLES + n)]


def classify(dat, f: float, vdd: float, wins) -> list[dict]:
    """One verdict per window: dict(mod, kind 'stops' | 'wrong ratio' | 'late / levels', ratio, q_lo, q_hi);
    `dat` a wrdata file or its vectors (time, v(clk), v(q))."""
    d = dat if isinstance(dat, dict) else wave.load(dat)
    t, clk, q = d["time"], d["v(clk)"], d["v(q)"]
    e = wave.crossings(t, clk, 0.5 * vdd, True)
    T = 1.0 / f
    out = []
    for mod, a, b in wins:
        if b >= len(e):
            out.append(dict(mod=mod, kind="stops", ratio=None, q_lo=None, q_hi=None, note="run shorter than the window"))
            continue
        t0, t1 = e[a], e[b]
        m = (t >= t0) & (t <= t1)
        qr = wave.crossings(t[m], q[m], 0.5 * vdd, True)
        lo, hi = float(q[m].min()), float(q[m].max())
        if len(qr) < 2:
            out.append(dict(mod=mod, kind="stops", ratio=None, q_lo=lo, q_hi=hi))
            continue
        ratio = float(np.mean(np.diff(qr)) / T)
        kind = "wrong ratio" if abs(ratio - mod) > 0.25 else "late / levels"
        out.append(dict(mod=mod, kind=kind, ratio=ratio, q_lo=lo, q_hi=hi))
    return out


def picks(res: dict) -> list[tuple[str, dict]]:
    """[(which, point)] of a search's result (its JSON): its first failing point above the highest pass
    ('just above') and its first coarse-step failure ('well above', when not the same point)."""
    fmax = res["fmax_hz"]
    fails = sorted((p for p in res["points"] if not p["pass"] and p["f"] > fmax), key=lambda p: p["f"])
    if not fails:
        raise RuntimeError(f"{res['cell']} {res['corner']}: the search recorded no failing point above {fmax:.4g} Hz")
    out = [("just above", fails[0])]
    # the coarse step that failed: the highest-frequency failing point of the search (steps x1.4)
    if fails[-1]["f"] > fails[0]["f"] * 1.05:
        out.append(("well above", fails[-1]))
    return out


def failures(cell: str, corner: str, char_dir: Path | None = None) -> list[dict]:
    """[{f, check, which ('just above' / 'well above'), verdicts}] of the search's first failing point
    above the highest pass and of its first coarse-step failure (the same point when they coincide)."""
    char_dir = Path(char_dir or REPO / "build" / "char")
    res = json.loads((char_dir / cell / f"{corner}.json").read_text())
    vdd = CORNER_VDD[corner]
    out = []
    for which, p in picks(res):
        check = p.get("check", "full")
        tok = str(int(round(p["f"])))
        dat = char_dir / cell / corner / f"{'short' if check == 'short' else 'sweep'}_{tok}.dat"
        if not dat.is_file():
            raise FileNotFoundError(f"{dat} missing: the search's failing run is read from it (make char)")
        out.append(dict(f=p["f"], check=check, which=which, verdicts=classify(dat, p["f"], vdd, windows(cell, check))))
    return out


def summary(cell: str, corner: str, char_dir: Path | None = None) -> str:
    """One datasheet line: how the divider fails just above and well above its top frequency."""
    parts = []
    for r in failures(cell, corner, char_dir):
        segs = []
        for v in r["verdicts"]:
            if v["kind"] == "stops":
                segs.append(f"/{v['mod']}: stops (Q from {v['q_lo']:.2f} to {v['q_hi']:.2f} V)"
                            if v["q_lo"] is not None else f"/{v['mod']}: stops")
            elif v["kind"] == "wrong ratio":
                segs.append(f"/{v['mod']}: divides by {v['ratio']:.2f} (wrong ratio)")
            else:
                segs.append(f"/{v['mod']}: right ratio, Q late or short of valid levels "
                            f"(Q from {v['q_lo']:.2f} to {v['q_hi']:.2f} V)")
        parts.append(f"{r['which']} ({r['f'] / 1e9:.3f} GHz): " + "; ".join(segs))
    return "above the top frequency: " + " | ".join(parts)
