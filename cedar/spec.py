"""The specification's figures (docs/spec.md): the rows of its tables with an `id` column, read as
value and unit, so that a bench or a check takes a limit from the specification instead of typing it."""
from __future__ import annotations

from pathlib import Path

SPEC = Path(__file__).resolve().parents[1] / "docs" / "spec.md"
SCALE = {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9, "ns": 1e-9, "ps": 1e-12, "%": 0.01, "count": 1.0}


def rows(path=SPEC) -> dict[str, dict]:
    """{id: row as {column: text}} of every table whose first column is `id`."""
    out, head = {}, None
    for line in Path(path).read_text().splitlines():
        if not line.startswith("|"):
            head = None
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if head is None:
            head = cells if cells and cells[0] == "id" else []
            continue
        if not head or set(cells[0]) <= set("-: "):
            continue
        if cells[0] in out:
            raise ValueError(f"{path}: id {cells[0]!r} twice")
        out[cells[0]] = dict(zip(head, cells))
    return out


def value(key, path=SPEC) -> float:
    """The row's value in SI units (MHz -> Hz, % -> fraction, ns -> s)."""
    r = rows(path)
    if key not in r:
        raise KeyError(f"{path} states no {key!r}")
    unit = r[key]["unit"]
    if unit not in SCALE:
        raise ValueError(f"{path}: {key} has unit {unit!r}, not one of {', '.join(SCALE)}")
    return float(r[key]["value"]) * SCALE[unit]


def text(key, path=SPEC) -> str:
    """The row's value and unit as the specification writes them ('50 kHz')."""
    r = rows(path)[key]
    return f"{r['value']} {r['unit']}"


def f_min(cell, corner, path=SPEC) -> float:
    """The cell's minimum input frequency at `corner` (Hz): its row f_min:<cell>:<corner>."""
    return value(f"f_min:{cell}:{corner}", path)


def leak_hold_ns(cell, corner, path=SPEC) -> float:
    """The cell's leakage hold at `corner`: half a period at its minimum input frequency (ns)."""
    return 0.5e9 / f_min(cell, corner, path)
