"""The project's test policy holds: nothing is skipped or expected to fail (tests/conftest.py turns
either into a failure).  Shown on a damaged module, tests/cases/skip_policy_case.py."""
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def test_skip_and_xfail_are_failures():
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        "tests/cases/skip_policy_case.py"], cwd=REPO, capture_output=True, text=True, timeout=300)
    assert p.returncode != 0, p.stdout
    assert "2 failed" in p.stdout, p.stdout[-2000:]
    assert "skipped" not in p.stdout.splitlines()[-1], p.stdout[-500:]


def test_no_skip_markers_in_tests():
    """No skip, skipif or xfail is written in a test (the damaged case module above excepted)."""
    bad = []
    for f in (REPO / "tests").glob("test_*.py"):
        if f.name == "test_policy.py":
            continue
        for n, line in enumerate(f.read_text().splitlines(), 1):
            if any(k in line for k in ("pytest.skip", "mark.skip", "xfail", "importorskip")):
                bad.append(f"{f.name}:{n}: {line.strip()}")
    assert not bad, bad
