"""Liberty min_period of the library's counters (cedar_tspc_div16, cedar_presc23) against the extracted
netlist, at tt and ss, in CI (issue 3: min_period agrees with the measured max toggle rate within 10 %).

The full sweep of `make char` (cedar.char.divn) is too slow for every landing, so the test asks the
same bench and the same pass criterion (cedar.char.divn.analyse: 64 output periods of div16, or the
/3, /2, /3 segments of the prescaler with MC switched) two questions in one ngspice session:
the cell must work at 0.9 / min_period and must fail at 1.1 / min_period.  Both true means the
measured max toggle rate lies within 10 % of the Liberty's 1 / min_period.
Damaged copy: the Liberty's min_period halved.  The same check on it needs a pass at 0.9 x 2 / min_period
(simulated as the third point of the session): it must not pass, so the halved copy is caught."""
import re
import shutil

import pytest

from cedar.char import bench as B
from cedar.char import config as C
from cedar.char import divn
from cedar.views.lef import all_cells
from cedar.views.liberty import LIB_DIR

CELLS = [c for c in ("cedar_tspc_div16", "cedar_presc23") if c in all_cells()]
TOL = 0.10

assert shutil.which("ngspice"), "ngspice not on PATH: a missing tool is a failure"


def min_period_ns(lib_text):
    m = re.findall(r"min_period : ([\d.eE+-]+);", lib_text)
    assert len(m) == 1, m
    return float(m[0])


def run_points(cell, corner, freqs, wd):
    netlist, kind = B.netlist_for(cell, "extracted")
    files = divn.run_points(cell, corner, netlist, kind, freqs, wd)
    vdd = C.CORNERS[corner][1]
    return [divn.analyse(cell, files[f], f, vdd)["pass"] for f in freqs]


def agrees(f_lib, passed_at):
    """passed_at(f) -> bool; True when the cell works at (1 - TOL) f_lib and fails at (1 + TOL) f_lib."""
    return passed_at((1 - TOL) * f_lib) and not passed_at((1 + TOL) * f_lib)


def test_every_counter_is_checked():
    assert CELLS == [c for c in ("cedar_tspc_div16", "cedar_presc23") if c in all_cells()] and CELLS


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", CELLS)
def test_min_period_brackets_extracted_toggle_limit(cell, corner, tmp_path):
    lib = (LIB_DIR / f"{cell}_{corner}.lib").read_text()
    f_lib = 1e9 / min_period_ns(lib)
    halved = re.sub(r"(min_period : )([\d.eE+-]+)", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.5g}", lib)
    f_bad = 1e9 / min_period_ns(halved)
    freqs = [(1 - TOL) * f_lib, (1 + TOL) * f_lib, (1 - TOL) * f_bad]
    res = dict(zip(freqs, run_points(cell, corner, freqs, tmp_path)))
    passed_at = lambda f: res[min(res, key=lambda x: abs(x - f))]
    print(f"{cell} {corner}: 1/min_period {f_lib / 1e9:.3f} GHz; pass at "
          + ", ".join(f"{f / 1e9:.3f} GHz: {p}" for f, p in res.items()))
    assert res[freqs[0]], f"fails at 0.9 / min_period ({freqs[0] / 1e9:.3f} GHz)"
    assert not res[freqs[1]], f"still works at 1.1 / min_period ({freqs[1] / 1e9:.3f} GHz): min_period too long"
    assert agrees(f_lib, passed_at)
    assert not agrees(f_bad, passed_at), "a Liberty with min_period halved was not caught"
