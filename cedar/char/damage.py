"""Make a damaged copy of a cell netlist: cut the first-stage dynamic node X at the gate of MN2.

The gate of every transistor whose gate net is X and whose drain/source touches Y (in the
schematic only MN2) is moved to a new node X_cut, which is left floating apart from a 1 Tohm
leak to VSS (so that the DC operating point is defined). The rest of X stays as it was.
"""
import re
from pathlib import Path


def _join_continuations(lines):
    out = []
    for l in lines:
        if l.startswith("+") and out:
            out[-1] += " " + l[1:].strip()
        else:
            out.append(l.rstrip("\n"))
    return out


def cut_x(src, dst, cell, x="X", y="Y"):
    """Write the damaged copy; return the names of the instances whose gate was cut."""
    lines = _join_continuations(Path(src).read_text().splitlines())
    cut, inside, out = [], False, []
    for l in lines:
        toks = l.split()
        low = [t.lower() for t in toks]
        if low[:2] == [".subckt", cell.lower()]:
            inside = True
            out.append(l)
            continue
        if inside and low[:1] == [".ends"]:
            out.append(f"Rcut_leak X_cut {vss_of(lines, cell)} 1e12")
            inside = False
        if inside and toks and toks[0][0].upper() in "XM" and len(toks) >= 5:
            d, g, s = toks[1], toks[2], toks[3]
            if g.upper() == x.upper() and y.upper() in (d.upper(), s.upper()):
                toks[2] = "X_cut"
                cut.append(toks[0])
                l = " ".join(toks)
        out.append(l)
    if not cut:
        raise RuntimeError(f"no transistor with gate {x} and drain/source {y} in {src}")
    Path(dst).write_text("\n".join(out) + "\n")
    return cut


def vss_of(lines, cell):
    for l in lines:
        t = l.split()
        if [s.lower() for s in t[:2]] == [".subckt", cell.lower()]:
            return t[5] if len(t) > 5 else "VSS"
    return "VSS"
