"""Compare the figures of regenerated reports with the committed ones (issue 14).

CI regenerates the reports from its own characterisation runs; this module says whether every figure
in them is the committed figure, within one tolerance stated here.  A report is read as its text with
every number replaced by a placeholder (the skeleton, which must be identical: same tables, same
rows, same words) and the list of its numbers, compared pairwise.

Tolerance (the one place it is stated): REL_TOL = 1 % of the committed value.  A number printed with
few digits cannot be compared at 1 % (0.42 GHz printed from 0.4249 or 0.4251 differ by a whole last
digit), so a difference of one unit in the last printed digit is also accepted: that is the
resolution of the printed figure, not noise.  No figure needs more today.  The regenerated Liberty
files are compared the same way (tests/test_liberty.py): ngspice is not bit-for-bit repeatable on
every figure (the ss leakage of cedar_tspc_div16, a dynamic node decaying at 125 C, read 7882.2 and
7872.7 nW in two runs of the same deck: 0.12 %).

    python -m cedar.reportcheck COMMITTED REGENERATED     exits 1 and lists every difference
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

REL_TOL = 0.01

# a number: optional sign, digits with optional decimals, optional exponent; not part of a word
# (cell names such as sg13g2_dfrbp_1, corner tags such as 1p20V, units glued to words are skeleton)
_NUM = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?![\w.])")


def figures(text: str) -> tuple[str, list[str]]:
    """(skeleton, numbers as printed) of a report's text."""
    nums: list[str] = []

    def keep(m):
        nums.append(m.group(0))
        return "#"
    return _NUM.sub(keep, text), nums


def last_digit(tok: str) -> float:
    """One unit of the last printed digit of a number token ('0.42' -> 0.01, '123' -> 1)."""
    mant = re.split(r"[eE]", tok)[0]
    exp = int(re.split(r"[eE]", tok)[1]) if re.search(r"[eE]", tok) else 0
    dec = len(mant.split(".")[1]) if "." in mant else 0
    return 10.0 ** (exp - dec)


def agree(a: str, b: str) -> bool:
    """True when printed figures a (committed) and b (regenerated) agree within the tolerance."""
    x, y = float(a), float(b)
    return abs(x - y) <= max(REL_TOL * abs(x), last_digit(a) * 1.0001, last_digit(b) * 1.0001)


def compare(committed: str, regenerated: str, name: str = "report") -> list[str]:
    """Every difference between two versions of a report: changed wording/structure (by line) or a
    figure outside the tolerance (with its line)."""
    out = []
    ca, cb = committed.splitlines(), regenerated.splitlines()
    if len(ca) != len(cb):
        out.append(f"{name}: {len(ca)} lines committed, {len(cb)} regenerated")
    for i, (la, lb) in enumerate(zip(ca, cb), 1):
        sa, na = figures(la)
        sb, nb = figures(lb)
        if sa != sb or len(na) != len(nb):
            out.append(f"{name}:{i}: text differs\n  committed:   {la}\n  regenerated: {lb}")
            continue
        for x, y in zip(na, nb):
            if not agree(x, y):
                out.append(f"{name}:{i}: figure {x} -> {y} ({(float(y) - float(x)) / (abs(float(x)) or 1) * 100:+.1f} %)"
                           f" beyond {REL_TOL * 100:g} %\n  {lb}")
    return out


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) != 2:
        sys.exit("usage: python -m cedar.reportcheck COMMITTED REGENERATED")
    a, b = (Path(p) for p in argv)
    for p in (a, b):
        if not p.is_file():
            sys.exit(f"reportcheck: no such report: {p}")
    diffs = compare(a.read_text(), b.read_text(), b.name)
    for d in diffs:
        print(d)
    print(f"{b.name}: {len(figures(b.read_text())[1])} figures, {len(diffs)} difference(s)")
    sys.exit(1 if diffs else 0)


if __name__ == "__main__":
    main()
