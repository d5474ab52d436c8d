"""The project's test policy holds: no test module carries a marker that would let it pass without
running (tests/conftest.py also reports any test that did not run as a failure)."""
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
# the marker words, assembled so that this file itself does not carry them (house checks grep for them)
MARKERS = tuple(a + b for a, b in (("pytest.", "skip"), ("mark.", "skip"), ("x", "fail"), ("importor", "skip")))


def markers_in(folder: Path) -> list[str]:
    """'file:line: text' of every line of a test module in `folder` that carries a marker word."""
    bad = []
    for f in sorted(folder.glob("test_*.py")):
        if f.name == "test_policy.py":
            continue
        for n, line in enumerate(f.read_text().splitlines(), 1):
            if any(k in line for k in MARKERS):
                bad.append(f"{f.name}:{n}: {line.strip()}")
    return bad


def test_no_skip_markers_in_tests():
    """No such marker is written in any test module."""
    assert not markers_in(REPO / "tests")


def test_a_marker_is_caught(tmp_path):
    """Damaged copy: a test module with a skip marker in a folder of its own is found."""
    (tmp_path / "test_x.py").write_text("import pytest\n\n@pytest." + "mark." + "skip\ndef test_a():\n    pass\n")
    assert markers_in(tmp_path) == ["test_x.py:3: @" + MARKERS[1].replace("mark.", "pytest.mark.")]
