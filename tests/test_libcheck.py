"""Liberty sanity, on every committed file of views/lib: no negative leakage, every output has an arc for
each edge, every data input of a sequential cell has setup and hold to a clock, every input pin timed,
max_transition / max_capacitance on every pin at the edge of the measured axes (cedar.views.libcheck);
damaged copies (a negative leakage, a hold arc removed, an output's arc removed, one pin's constraint or
limit removed, a limit moved past or short of the edge) must be caught, each for its pin alone.
Also: the Liberty leakage of the SABL divider is the figure of its own leakage bench (one leakage
figure per cell: both hold the clock 20 ns and read the last 5 ns)."""
import json
import re
from pathlib import Path

import pytest

from cedar.views import libcheck
from cedar.views.libfile import group_end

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
    j = group_end(text, a)          # the end of this timing group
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
    of the leakage bench (build/char/cedar_sabl_div2/leak_<corner>.json, make char; in CI from its record)."""
    lib = (REPO / "views" / "lib" / f"cedar_sabl_div2_{corner}.lib").read_text()
    lib_nw = float(re.search(r"cell_leakage_power : ([\d.eE+-]+);", lib).group(1))
    f = REPO / "build" / "char" / "cedar_sabl_div2" / f"leak_{corner}.json"
    assert f.is_file(), f"{f.relative_to(REPO)} missing: make char"
    bench_nw = json.loads(f.read_text())["P_mean_W"] * 1e9
    assert abs(lib_nw - bench_nw) <= 0.10 * bench_nw, (lib_nw, bench_nw)


# ---------------------------------------------------------------- every pin timed, limits at the edge
def _pin_block(text, pin):
    a = text.index(f"    pin ({pin}) {{")
    return a, group_end(text, a)


def _without_timing(text, pin, kinds):
    """`text` with the timing groups of `pin` whose timing_type is one of `kinds` removed."""
    a, b = _pin_block(text, pin)
    block = text[a:b]
    while True:
        hits = [block.index(f"timing_type : {k};") for k in kinds if f"timing_type : {k};" in block]
        if not hits:
            break
        s = block.rindex("      timing () {", 0, min(hits))
        block = block[:s] + block[group_end(block, s) + 2:]
    return text[:a] + block + text[b:]


def test_every_other_file_passes():
    """The planted copies below damage one pin of one file: every committed file passes as it is."""
    assert {f.name: libcheck.problems(f) for f in FILES} == {f.name: [] for f in FILES}


@pytest.mark.parametrize("fname,pin,kinds", [
    ("cedar_presc23_tt.lib", "MC", ("setup_falling", "hold_falling")),
    ("cedar_tspc_dff_ss.lib", "D", ("setup_rising", "hold_rising")),
    ("cedar_tdpl_inv_tt.lib", "A_B", ("setup_rising", "hold_falling")),
])
def test_constraint_removed_from_one_pin_is_caught(tmp_path, fname, pin, kinds):
    """Damaged copy: one data pin's setup and hold groups removed: that pin, and nothing else, is reported
    (not timed; for a sequential cell also the missing setup / hold)."""
    src = REPO / "views" / "lib" / fname
    bad = tmp_path / fname
    bad.write_text(_without_timing(src.read_text(), pin, kinds))
    probs = libcheck.problems(bad)
    assert probs and all(f" {pin} " in p for p in probs), probs
    assert any(f"input {pin} is not timed" in p for p in probs), probs


def test_output_edge_without_arc_is_caught(tmp_path):
    """Damaged copy: the PRE_B -> Y pre-charge arc of the TDPL inverter removed: Y's rising edge has no arc."""
    src = REPO / "views" / "lib" / "cedar_tdpl_inv_ss.lib"
    text = src.read_text()
    a, b = _pin_block(text, "Y")
    block = text[a:b]
    s = block.index('        related_pin : "PRE_B";')
    s = block.rindex("      timing () {", 0, s)
    bad = tmp_path / src.name
    bad.write_text(text[:a] + block[:s] + block[group_end(block, s) + 2:] + text[b:])
    probs = libcheck.problems(bad)
    assert probs == [f"{src.name}: cedar_tdpl_inv: output Y has no arc for its rising edge (cell_rise)"], probs


@pytest.mark.parametrize("fname,pin,key", [
    ("cedar_tspc_dff_tt.lib", "D", "max_transition"),
    ("cedar_clkgen3_ss.lib", "CLK", "max_transition"),
    ("cedar_presc23_ss.lib", "Q", "max_capacitance"),
])
def test_limit_removed_from_one_pin_is_caught(tmp_path, fname, pin, key):
    src = REPO / "views" / "lib" / fname
    text = src.read_text()
    a, b = _pin_block(text, pin)
    block = re.sub(rf"\n\s*{key} : [\d.eE+-]+;", "", text[a:b], count=1)
    bad = tmp_path / fname
    bad.write_text(text[:a] + block + text[b:])
    probs = libcheck.problems(bad)
    assert len(probs) == 1 and f" {pin} has no {key}" in probs[0], probs


@pytest.mark.parametrize("factor", [1.001, 0.999])
@pytest.mark.parametrize("fname,pin,key", [
    ("cedar_tspc_dff_tt.lib", "D", "max_transition"),       # its constraint tables' data slew axis
    ("cedar_tspc_dff_tt.lib", "CLK", "max_transition"),     # CLK->Q tables and the constraints' clock axis
    ("cedar_tdpl_inv_tt.lib", "A", "max_transition"),       # 1 x 3 constraint tables
    ("cedar_clkgen3_tt.lib", "EVAL", "max_capacitance"),    # the generator's own load axis
])
def test_limit_past_or_short_of_the_measured_edge_is_caught(tmp_path, fname, pin, key, factor):
    """A limit 0.1 % past the last measured point (extrapolation) or short of it is reported, for that pin
    alone; the committed value passes (test_every_other_file_passes)."""
    src = REPO / "views" / "lib" / fname
    text = src.read_text()
    a, b = _pin_block(text, pin)
    block = re.sub(rf"({key} : )([\d.eE+-]+);", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g};",
                   text[a:b], count=1)
    bad = tmp_path / fname
    bad.write_text(text[:a] + block + text[b:])
    probs = libcheck.problems(bad)
    assert len(probs) == 1 and f" {pin} {key}" in probs[0] and "is not the last" in probs[0], probs
