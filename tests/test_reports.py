"""The published reports are regenerated from this run's characterisation and agree with the committed
ones (issue 14).

`make test` runs after `make char` (and the Liberty regeneration), so build/char holds the JSON of
the characterisation's runs (in CI: the recorded ones restored, the others made in this run:
tests/test_charrecord.py).  The three report writers (cedar.report, cedar.study, cedar.datasheet)
write into a temporary directory from them, and every figure of every regenerated report must equal
the committed figure within the one tolerance of cedar.reportcheck (1 %, or one unit of the last
printed digit).  A committed report with one figure moved by 5 % must be caught."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cedar import reportcheck

REPO = Path(__file__).resolve().parents[1]

WRITERS = (["cedar.report"], ["cedar.study"], ["cedar.datasheet"])


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    out = tmp_path_factory.mktemp("reports")
    for mod in WRITERS:
        p = subprocess.run([sys.executable, "-m", *mod, "--out", str(out)], cwd=REPO,
                           capture_output=True, text=True)
        assert p.returncode == 0, f"{mod[0]} failed (make char run?):\n{p.stdout}\n{p.stderr}"
    files = sorted(out.glob("*.md"))
    assert files, "no report regenerated"
    return {f.name: f.read_text() for f in files}


def test_every_generated_report_is_committed(regenerated):
    missing = [n for n in regenerated if not (REPO / "reports" / n).is_file()]
    assert not missing, f"regenerated but not committed: {missing}"
    # the writers regenerate the study, the comparison and every datasheet
    for name in ("study.md", "comparison.md", "cedar_tspc_div2.md", "cedar_tspc_div16.md", "cedar_presc23.md"):
        assert name in regenerated, name


# reports/ files not written from characterisation runs: the damaged-copy ledger (written by the
# tests) and the list of unmet figures (hand-kept, checked by tests/test_unmet.py)
NOT_GENERATED = {"mutants.md", "unmet.md"}


def test_every_committed_report_is_regenerated(regenerated):
    """A report in reports/ with figures typed by hand would escape the comparison: none is allowed
    (hand-written design notes live in docs/design/)."""
    stray = sorted(p.name for p in (REPO / "reports").glob("*.md")
                   if p.name not in regenerated and p.name not in NOT_GENERATED)
    assert not stray, f"reports/ files no writer regenerates: {stray}"


def test_committed_reports_equal_regenerated(regenerated):
    diffs = []
    for name, text in regenerated.items():
        diffs += reportcheck.compare((REPO / "reports" / name).read_text(), text, name)
    n = sum(len(reportcheck.figures(t)[1]) for t in regenerated.values())
    print(f"{len(regenerated)} reports, {n} figures compared")
    assert not diffs, "\n".join(diffs)


def _moved(text, factor):
    """The first figure above 1 in a table row, scaled by factor (printed with as many decimals)."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if not line.startswith("| ") or "---" in line:
            continue
        m = re.search(r"(?<=\| )(\d+)(?:\.(\d+))?(?= )", line)
        if m and float(m.group(0)) > 1:
            v = float(m.group(0)) * factor
            lines[i] = line[:m.start()] + f"{v:.{len(m.group(2) or '')}f}" + line[m.end():]
            return "\n".join(lines) + "\n", m.group(0)
    raise AssertionError("no table figure found to damage")


@pytest.mark.parametrize("name", ["study.md", "comparison.md", "cedar_tspc_div16.md"])
def test_figure_moved_by_5pct_is_caught(regenerated, name):
    """Damaged copy: one committed figure moved by 5 % -> the comparison reports it."""
    committed = (REPO / "reports" / name).read_text()
    damaged, fig = _moved(committed, 1.05)
    assert damaged != committed
    diffs = reportcheck.compare(damaged, regenerated[name], name)
    assert any(fig in d for d in diffs), f"figure {fig} moved by 5 % not caught: {diffs}"


def test_tolerance_accepts_printed_resolution_only():
    assert reportcheck.agree("0.42", "0.43")          # one unit of the last printed digit
    assert not reportcheck.agree("0.42", "0.44")
    assert reportcheck.agree("5760", "5800")          # 0.7 %
    assert not reportcheck.agree("5760", "5830")      # 1.2 %
    assert reportcheck.compare("a 1.0 b", "a 1.0 c")  # wording change is a difference
