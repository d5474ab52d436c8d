"""The project's test policy holds: no test module carries a marker that would let it pass without
running (tests/conftest.py also reports any test that did not run as a failure)."""
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def test_no_skip_markers_in_tests():
    """No such marker is written in any test module."""
    bad = []
    for f in (REPO / "tests").glob("test_*.py"):
        if f.name == "test_policy.py":
            continue
        for n, line in enumerate(f.read_text().splitlines(), 1):
            if any(k in line for k in ("pytest.skip", "mark.skip", "xfail", "importorskip")):
                bad.append(f"{f.name}:{n}: {line.strip()}")
    assert not bad, bad
