"""DRC with the kit's KLayout deck (run_drc.py --no_density --run_mode=deep).

Pass = the .lyrdb holds no items AND the log has no 'Violated rules' line AND it says
'DRC Check Passed' with exit status 0.  A run that did not end with the deck's verdict is a problem
of the run ('<run: ...>' keys), never a result.  Exit status alone is not trusted.  Nothing is waived.
`python -m cedar.flow.drc <cell>` checks build/<cell>/<cell>.gds and its abutment arrays.
"""
from __future__ import annotations

import ast
import re
import shutil
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from . import arrays
from .common import RUN_DRC, Step, cell_arg, cell_build, kit_python
from .common import run as run_cmd


def items(run_dir: Path) -> list[tuple[str, str, int, list[tuple]]]:
    """(rule, cell, multiplicity, marker boxes in um, one per value) of every item of the run's .lyrdb
    files; the deck runs hierarchically, so an item belongs to a cell, or to a cell in one orientation
    ('cell:m90'), and its coordinates are that cell's."""
    out = []
    for f in sorted(Path(run_dir).glob("*.lyrdb")):
        for item in ET.parse(f).getroot().iter("item"):
            rule = (item.findtext("category") or "?").strip().strip("'\"")
            boxes = []
            for v in item.iter("value"):
                nums = [float(n) for n in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", v.text or "")]
                xs, ys = nums[0::2], nums[1::2]
                if xs and ys:
                    boxes.append((min(xs), min(ys), max(xs), max(ys)))
            out.append((rule, item.findtext("cell") or "", int(item.findtext("multiplicity") or 1), boxes))
    return out


def lyrdb_counts(run_dir: Path) -> Counter:
    """Violation count per rule over all .lyrdb files in run_dir."""
    counts: Counter = Counter()
    for rule, _, mult, _ in items(run_dir):
        counts[rule] += mult
    return counts


def markers(run_dir: Path, rule: str) -> list[tuple[float, float, float, float]]:
    """Bounding boxes (um: x1, y1, x2, y2) of the markers of one rule in the run's .lyrdb files."""
    return [b for r, _, _, boxes in items(run_dir) if r == rule for b in boxes]


def run(gds: Path, topcell: str, run_dir: Path, extra: tuple = ()) -> tuple[bool, dict]:
    """Run DRC; return (ok, {rule: count}). Problems of the run itself appear as '<run>' keys.
    extra: more run_drc.py options (e.g. '--mp=8' for a big layout)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    rc, text = run_cmd([kit_python(), RUN_DRC, f"--path={gds}", f"--topcell={topcell}",
                    f"--run_dir={run_dir}", "--no_density", "--run_mode=deep",
                    # one KLayout thread per run (the deck's default is one per core): runs are already
                    # parallel per cell, and a latch-up table once spun 16 min on a 0.02 um2-of-metal
                    # array with 8 threads on a busy machine (it passes in seconds otherwise)
                    "--density_thr=1", *extra],
                   run_dir / "run_drc.log", cwd=run_dir)
    viol = dict(lyrdb_counts(run_dir))
    m = re.search(r"Violated rules are\s*:\s*(\{.*\})", text)
    if m:
        try:
            rules = ast.literal_eval(m.group(1))
        except (ValueError, SyntaxError):
            rules = {m.group(1)}
        for r in rules:
            viol.setdefault(str(r), 1)
    viol.update(run_problems(rc, text, run_dir))
    return not viol, viol


def run_problems(rc: int, text: str, run_dir: Path) -> dict[str, int]:
    """'<run: ...>' keys for a kit DRC run that did not end with its verdict (the deck could not read
    the layout, a crash), whatever it wrote before: the deck's last words are 'DRC Check Passed'
    (exit 0) or 'DRC Check Failed' (exit 1)."""
    viol = {}
    if not list(Path(run_dir).glob("*.lyrdb")):
        viol["<run: no lyrdb written>"] = 1
    verdicts = [v for v in ("DRC Check Passed", "DRC Check Failed") if v in text]
    if len(verdicts) != 1:
        viol[f"<run: the log states {len(verdicts)} DRC verdicts, not one>"] = 1
    elif rc != (0 if verdicts == ["DRC Check Passed"] else 1):
        viol[f"<run: '{verdicts[0]}' with exit status {rc}>"] = 1
    return viol


def check_cell(cell: str, gds: Path | None = None, out_dir: Path | None = None,
               extra: dict[str, Path] | None = None) -> tuple[bool, dict[str, dict]]:
    """DRC on the cell and its abutment arrays (cedar.flow.arrays), all in one layout and one kit DRC
    run.  Returns (ok, {layout: {rule: count}}).  The deck reports an item in the cell where it
    arises: an item of a cell (in one orientation, 'cell:m90') counts for every layout whose hierarchy
    holds that cell (so oriented), one in the cell itself for all four; an item of the top cell for
    the layout whose region holds its marker; an item that none holds, or a problem of the run
    itself, counts for every layout.  `extra` {name: GDS}: damaged copies checked in the same run
    (key <cell>_<name>; their items are theirs alone, and they do not count for `ok`)."""
    out_dir = Path(out_dir or cell_build(cell) / "drc")
    gds = gds or cell_build(cell) / f"{cell}.gds"
    top, regions, hier = arrays.combined(gds, cell, out_dir / f"{cell}_signoff.gds", extra=extra)
    _, viol = run(out_dir / f"{cell}_signoff.gds", top, out_dir / "run")
    res: dict[str, dict] = {k: {} for k in regions}
    located = Counter()
    for rule, where, mult, boxes in items(out_dir / "run"):
        box = (min(b[0] for b in boxes), min(b[1] for b in boxes),
               max(b[2] for b in boxes), max(b[3] for b in boxes)) if boxes else None
        if where == top:
            home = [k for k, r in regions.items() if box and r.left - 1 <= box[0] and box[2] <= r.right + 1
                    and r.bottom - 1 <= box[1] and box[3] <= r.top + 1]
        else:
            name, _, orient = where.partition(":")
            home = [k for k, held in hier.items() if any(n == name and orient in ("", o) for n, o in held)]
        for k in home or regions:
            res[k][rule] = res[k].get(rule, 0) + mult
        located[rule] += mult
    for rule, n in viol.items():    # run problems and rules the log names without a marker
        if n > located.get(rule, 0):
            for k in regions:
                res[k][rule] = res[k].get(rule, 0) + n - located.get(rule, 0)
    # every violation of the run is in `res` (located, or counted for every layout), so the cell's
    # result is that of its own layouts
    own = [k for k in res if k not in {f"{cell}_{n}" for n in (extra or {})}]
    return all(not res[k] for k in own), res


def main(argv=None) -> int:
    cell = cell_arg(argv)
    step = Step(cell, "drc")
    gds = cell_build(cell) / f"{cell}.gds"
    if not gds.exists():
        step.note(f"missing {gds}")
        return step.finish(False)
    ok, res = check_cell(cell, gds)
    for k, v in res.items():
        step.note(f"{k}: " + ("clean" if not v else ", ".join(f"{r}={n}" for r, n in sorted(v.items()))))
    step.note(f"run dirs: {cell_build(cell) / 'drc'}")
    return step.finish(ok)


if __name__ == "__main__":
    raise SystemExit(main())
