"""Liberty sanity (issue 16), on every committed file of views/lib: no negative leakage, every output
has an arc, every data input of a sequential cell has setup and hold to a clock (cedar.views.libcheck);
damaged copies (a negative leakage, a hold arc removed, an output's arc removed) must be caught.
Also: the Liberty leakage of the SABL divider is the figure of its own leakage bench (one leakage
figure per cell: both hold the clock 20 ns and read the last 5 ns)."""
import json
import re
from pathlib import Path

import pytest

from cedar.views import libcheck

REPO = Path(__file__).resolve().parents[1]
FILES = sorted((REPO / "views" / "lib").glob("*.lib"))


def test_there_are_liberty_files():
    assert len(FILES) >= 16, [f.name for f in FILES]


@pytest.mark.parametrize("path", FILES, ids=lambda p: p.name)
def test_liberty_is_sane(path):
    assert libcheck.problems(path) == []


def _first_cell_file(kind_re):
    return next(f for f in FILES if re.search(kind_re, f.read_text()))


def test_negative_leakage_is_caught(tmp_path):
    """Damaged copy: cell_leakage_power made negative."""
    src = FILES[0]
    bad = tmp_path / src.name
    bad.write_text(re.sub(r"cell_leakage_power : ([\d.eE+-]+);", r"cell_leakage_power : -\1;", src.read_text(), count=1))
    assert any("negative cell_leakage_power" in p for p in libcheck.problems(bad))


def test_missing_hold_arc_is_caught(tmp_path):
    """Damaged copy: the hold_rising arc of a flip-flop's D removed."""
    src = _first_cell_file(r"timing_type : hold_rising;")
    text = src.read_text()
    i = text.index("timing_type : hold_rising;")
    a = text.rindex("timing () {", 0, i)
    depth, j = 0, a
    while True:          # the end of this timing group
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                break
        j += 1
    bad = tmp_path / src.name
    bad.write_text(text[:a] + text[j + 1:])
    assert any("no hold arc" in p for p in libcheck.problems(bad))


def test_output_without_arc_is_caught(tmp_path):
    """Damaged copy: an output pin's timing groups renamed away (no arc left)."""
    src = FILES[0]
    bad = tmp_path / src.name
    bad.write_text(src.read_text().replace("timing () {", "xtiming () {"))
    assert any("has no timing arc" in p for p in libcheck.problems(bad))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sabl_liberty_leakage_is_its_bench_figure(corner):
    """One leakage figure per cell: the Liberty's cell_leakage_power of cedar_sabl_div2 within 10 %
    of this run's leakage bench (build/char/cedar_sabl_div2/leak_<corner>.json, make char)."""
    lib = (REPO / "views" / "lib" / f"cedar_sabl_div2_{corner}.lib").read_text()
    lib_nw = float(re.search(r"cell_leakage_power : ([\d.eE+-]+);", lib).group(1))
    f = REPO / "build" / "char" / "cedar_sabl_div2" / f"leak_{corner}.json"
    assert f.is_file(), f"{f.relative_to(REPO)} missing: make char"
    bench_nw = json.loads(f.read_text())["P_mean_W"] * 1e9
    assert abs(lib_nw - bench_nw) <= 0.10 * bench_nw, (lib_nw, bench_nw)
