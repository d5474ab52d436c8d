"""Liberty as text: a small reader (groups, attributes, NLDM table lookup, bilinear inside the table)
and the writer every recipe shares (header, library settings, tables).

    lib = read(path); cell = lib.cell("cedar_tspc_div2")
    arc_delay(lib, "cedar_tspc_div2", "Q", "CLK", slew_ns=0.05, load_pf=0.005) -> {"rise": ns, "fall": ns}
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from cedar.views.libbench import CORNERS, LOADS, SLEW_HI, SLEW_LO, SLEWS


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, object] = field(default_factory=dict)   # simple: str; complex: list[list[str]]
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind: str, name: str | None = None) -> "Group":
        s = self.sub(kind, name)
        if len(s) != 1:
            raise KeyError(f"{self.kind}({','.join(self.args)}): {len(s)} groups {kind}({name or ''})")
        return s[0]

    def get(self, key: str, default=None):
        v = self.attrs.get(key, default)
        return v.strip('"') if isinstance(v, str) else v

    def cell(self, name: str) -> "Group":
        return self.one("cell", name)


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def parse(text: str) -> Group:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    toks = _TOKEN.findall(text)
    pos = 0

    def args_until_close():
        nonlocal pos
        out, cur = [], ""
        while toks[pos] != ")":
            t = toks[pos]
            if t == ",":
                out.append(cur)
                cur = ""
            else:
                cur = (cur + " " + t).strip() if cur else t
            pos += 1
        pos += 1
        if cur or out:
            out.append(cur)
        return [a.strip('"') for a in out]

    def body(g: Group):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            name = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] not in (";", "}") and not (toks[pos + 1:pos + 2] == [":"]):
                    val.append(toks[pos])
                    pos += 1
                if toks[pos] == ";":
                    pos += 1
                g.attrs[name] = " ".join(val)
            elif toks[pos] == "(":
                pos += 1
                a = args_until_close()
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    child = Group(name, a)
                    g.groups.append(child)
                    body(child)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs.setdefault(name, []).append(a)
            else:
                raise ValueError(f"Liberty parse error near token {pos}: {toks[pos - 3:pos + 3]}")

    root = Group("root", [])
    body(root)
    libs = root.sub("library")
    if len(libs) != 1:
        raise ValueError("no single library group")
    return libs[0]


def group_end(text: str, start: int) -> int:
    """Index of the '}' that closes the group whose '{' is the first at or after text[start] (for
    editing a copy of a file group by group)."""
    depth, j = 0, text.index("{", start)
    while True:
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return j
        j += 1


def read(path: Path) -> Group:
    return parse(Path(path).read_text())


def _unit(s: str, base: dict) -> float:
    m = re.match(r"\s*([\d.]*)\s*([a-zA-Z]+)", s.strip('"'))
    return float(m.group(1) or 1) * base[m.group(2).lower()]


def time_unit_ns(lib: Group) -> float:
    return _unit(lib.get("time_unit", "1ns"), {"ns": 1.0, "ps": 1e-3, "us": 1e3})


def cap_unit_pf(lib: Group) -> float:
    c = lib.get("capacitive_load_unit")
    if not c:
        return 1.0
    v, u = c[0]
    return float(v) * {"pf": 1.0, "ff": 1e-3}[u.strip().lower()]


def _floats(s: str) -> list[float]:
    return [float(x) for x in re.split(r"[\s,]+", s.strip().strip('"')) if x]


def table_lookup(lib: Group, table: Group, slew_ns: float, load_pf: float, related_slew_ns: float | None = None) -> float:
    """Value of an NLDM table at (input slew, output load), in ns; bilinear inside the table,
    error outside it (no extrapolation).  A constraint table reads slew_ns as the constrained (data)
    pin's transition and related_slew_ns (default slew_ns) as the related (clock) pin's."""
    tmpl = None
    if table.args and table.args[0] != "scalar":     # a delay / constraint or a power template
        tmpl = (lib.sub("lu_table_template", table.args[0]) + lib.sub("power_lut_template", table.args[0]) or [None])[0]
        if tmpl is None:
            raise KeyError(f"no template {table.args[0]} in {lib.args}")
    values = [_floats(row) for row in table.attrs["values"][0]]
    if tmpl is None:
        return values[0][0] * time_unit_ns(lib)
    tu, cu = time_unit_ns(lib), cap_unit_pf(lib)
    axes = {}
    for i in (1, 2):
        var = tmpl.get(f"variable_{i}")
        if var is None:
            continue
        idx = table.attrs.get(f"index_{i}") or tmpl.attrs.get(f"index_{i}")
        pts = _floats(idx[0][0])
        if var in ("input_net_transition", "input_transition_time", "constrained_pin_transition"):
            axes[i] = ([p * tu for p in pts], slew_ns, var)
        elif var == "related_pin_transition":
            axes[i] = ([p * tu for p in pts], slew_ns if related_slew_ns is None else related_slew_ns, var)
        elif var == "total_output_net_capacitance":
            axes[i] = ([p * cu for p in pts], load_pf, var)
        else:
            raise ValueError(f"table variable {var} not supported")

    def bracket(pts, x, var):
        if not (pts[0] - 1e-12 <= x <= pts[-1] + 1e-12):
            raise ValueError(f"{var} {x} outside the table [{pts[0]}, {pts[-1]}]: no extrapolation")
        for k in range(len(pts) - 1):
            if pts[k] <= x <= pts[k + 1]:
                return k, (x - pts[k]) / (pts[k + 1] - pts[k]) if pts[k + 1] > pts[k] else 0.0
        return len(pts) - 1, 0.0

    if 2 not in axes:
        pts, x, var = axes[1]
        flat = values[0] if len(values) == 1 else [r[0] for r in values]
        k, f = bracket(pts, x, var)
        v = flat[k] if f == 0 else flat[k] * (1 - f) + flat[k + 1] * f
        return v * tu
    (p1, x1, v1), (p2, x2, v2) = axes[1], axes[2]
    i, fi = bracket(p1, x1, v1)
    j, fj = bracket(p2, x2, v2)
    g = lambda a, b: values[min(a, len(p1) - 1)][min(b, len(p2) - 1)]
    v = (g(i, j) * (1 - fi) * (1 - fj) + g(i + 1, j) * fi * (1 - fj)
         + g(i, j + 1) * (1 - fi) * fj + g(i + 1, j + 1) * fi * fj)
    return v * tu


def arc_delay(lib: Group, cell: str, out_pin: str, related: str, slew_ns: float, load_pf: float,
              timing_types=("rising_edge",)) -> dict[str, float]:
    """{'rise': ns, 'fall': ns} of the cell_rise / cell_fall tables of the arc related -> out_pin."""
    c = lib.cell(cell)
    pin = c.one("pin", out_pin)
    arcs = [t for t in pin.sub("timing") if t.get("related_pin") == related
            and t.get("timing_type", "combinational") in timing_types]
    if len(arcs) != 1:
        raise KeyError(f"{cell}: {len(arcs)} timing arcs {related} -> {out_pin} of type {timing_types}")
    t = arcs[0]
    return {"rise": table_lookup(lib, t.one("cell_rise"), slew_ns, load_pf),
            "fall": table_lookup(lib, t.one("cell_fall"), slew_ns, load_pf)}


# ---------------------------------------------------------------- writer
def _fmt(x):
    return f"{x:.5g}"


def _row(vals):
    return '"' + ", ".join(_fmt(v) for v in vals) + '"'


def _table(kind, tmpl, vals, ind="        "):
    import numpy as np
    vals = np.atleast_2d(vals)
    rows = (", \\\n" + ind + "  ").join(_row(r) for r in vals)
    return [f"{ind}{kind} ({tmpl}) {{", f"{ind}  values ( \\", f"{ind}  {rows} );", f"{ind}}}"]


def write_liberty(cell, corner, res, bench_desc, path, model=()):
    """Write liberty_text(...) to `path` (unless it already holds exactly that text)."""
    return write_if_changed(path, liberty_text(cell, corner, res, bench_desc, model))


def limits_desc(body):
    """Header lines stating every pin's max_transition / max_capacitance as the recipe wrote them."""
    tr, cap, pin = [], [], None
    for line in body:
        m = re.match(r"\s*pin \((\w+)\)", line)
        if m:
            pin = m.group(1)
        m = re.match(r"\s*max_(transition|capacitance) : ([\d.eE+-]+);", line)
        if m:
            (tr if m.group(1) == "transition" else cap).append(f"{pin} {m.group(2)}")
    return ["Limits: the last point of the axes every table of a pin was measured over (no extrapolation",
            "past it): max_transition (ns) " + (", ".join(tr) or "none") + "; max_capacitance (pF) "
            + (", ".join(cap) or "none") + "."]


def leak_desc(cell, corner, res):
    """Header lines: the leakage hold and windows (the specification's), and every state's last two
    windows, settled or NOT SETTLED."""
    from cedar import spec
    from cedar.views import libbench as LB
    hold = LB.leak_hold_ns(cell, corner)
    L = [f"Leakage hold: {hold:g} ns per state, half a period at the cell's minimum input frequency at {corner}",
         f"in the specification ({spec.text(f'f_min:{cell}:{corner}')}: the longest the cell in use sits in one state); the figure is the",
         f"supply power over the hold's last {hold / LB.LEAK_WINDOWS:g} ns, the window before it must agree within",
         f"{LB.LEAK_SETTLE * 100:g} %:"]
    parts = []
    for st, (last, prev) in sorted(res.get("leak_settle", {}).items(), key=lambda kv: str(kv[0])):
        ok = "settled" if LB.leak_settled(last, prev) else "NOT SETTLED"
        parts.append(f"{_state_name(st)} {last * 1e9:.4g} / {prev * 1e9:.4g} nW {ok}")
    if not parts:
        raise ValueError("no leakage windows in the result (leak_settle)")
    return L + ["  " + "; ".join(parts[k:k + 3]) + ("." if k + 3 >= len(parts) else ";") for k in range(0, len(parts), 3)]


def _state_name(st):
    return st if isinstance(st, str) else "(" + ",".join(str(v) for v in st) + ")"


def floor_desc(cell, corner):
    """Header lines: the cell's minimum input frequency at this corner and at the hot fast corner from
    reports/floor.json (cedar.char.floor), or a line saying it is not measured (cells without a floor)."""
    import json
    from cedar import spec
    p = Path(__file__).resolve().parents[2] / "reports" / "floor.json"
    fl = json.loads(p.read_text()).get(cell) if p.is_file() else None
    if not fl:
        return [f"Minimum input frequency: not searched (cedar.char.floor has no bench for this cell); the specification's",
                f"for it at {corner}: {spec.text(f'f_min:{cell}:{corner}')} (docs/spec.md)."]
    from cedar.char.config import HOT_FAST
    from cedar.char.floor import describe, fails
    m, v, t = HOT_FAST["ff_hot"]
    hot = f"{m} {v:g} V {t:g} C"

    def one(k):
        r = fl[k]
        return (f"{k}: {fails(cell)} {describe(r, 'floor_hz')}, energy within {r['energy_tol'] * 100:g} % of its "
                f"{r['f_ref_hz'] / 1e6:g} MHz value above {describe(r, 'energy_hz')}")
    return ["Minimum input frequency (reports/floor.json, cedar.char.floor, PWL clock): " + one(corner) + ";",
            "  " + one("ff_hot") + f" ({hot}); the cell is used at or above {spec.text(f'f_min:{cell}:{corner}')}",
            f"  at {corner} (docs/spec.md)."]


CONSTRAINT_TEMPLATE = "cedar_constraint_3x3"
CONSTRAINT_TEMPLATE_1D = "cedar_constraint_1x3"


def constraint_template_lines(slews=SLEWS):
    """Setup / hold table templates: variable_1 the data pin's transition, variable_2 the clock's (the
    1 x 3 one for a clock whose edge is fixed by its driver, the dual-rail phases)."""
    return [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{", "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;", f"    index_1 ({_row(slews)});",
            f"    index_2 ({_row(slews)});", "  }",
            f"  lu_table_template ({CONSTRAINT_TEMPLATE_1D}) {{", "    variable_1 : constrained_pin_transition;",
            f"    index_1 ({_row(slews)});", "  }"]


def liberty_text(cell, corner, res, bench_desc, model=()):
    """The .lib text of one cell and corner: header comment (bench, `model` lines), library settings,
    the cell's area, leakage and pg pins, then the recipe's body lines (res['body'])."""
    import numpy as np
    moslib, vdd, temp = CORNERS[corner]
    b = res
    name = f"{cell}_{corner}"
    L = ["/* " + "\n   ".join([
        f"{cell} at {corner}: {moslib}, {vdd:g} V, {temp:g} C.",
        f"Generated by cedar/views/liberty.py with ngspice ({res['ngspice']}) on the",
        f"EXTRACTED netlist build/{cell}/pex/{cell}.pex.spice (klayout-pex 2.5D, kit PSP models).",
        *bench_desc,
        *model,
        *limits_desc(res["body"]),
        *leak_desc(cell, corner, res),
        *floor_desc(cell, corner),
        "Every number below comes from these simulations (axes: bench settings, 3 points each taken",
        "from the kit's 7x7 axes). Do not edit: python -m cedar.views.liberty " + cell]) + " */",
         f"library ({name}) {{",
         "  delay_model : table_lookup;",
         '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
         '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1,pf);", '  pulling_resistance_unit : "1kohm";',
         "  /* internal_power tables in pJ (capacitive_load_unit x voltage_unit^2) */",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         f"  slew_lower_threshold_pct_rise : {SLEW_LO * 100:g};", f"  slew_lower_threshold_pct_fall : {SLEW_LO * 100:g};",
         f"  slew_upper_threshold_pct_rise : {SLEW_HI * 100:g};", f"  slew_upper_threshold_pct_fall : {SLEW_HI * 100:g};",
         "  slew_derate_from_library : 1;",
         "  nom_process : 1;", f"  nom_temperature : {temp:g};", f"  nom_voltage : {vdd:g};",
         f"  voltage_map (VDD, {vdd:g});", "  voltage_map (VSS, 0);",
         f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {temp:g};",
         f"    voltage : {vdd:g};", "    tree_type : balanced_tree;", "  }",
         f"  default_operating_conditions : {name};",
         "  lu_table_template (cedar_delay_3x3) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_row(SLEWS)});",
         f"    index_2 ({_row(LOADS)});", "  }",
         *constraint_template_lines(),
         "  power_lut_template (cedar_power_3x3) {", "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_row(SLEWS)});",
         f"    index_2 ({_row(LOADS)});", "  }",
         "  power_lut_template (cedar_power_3) {", "    variable_1 : input_transition_time;",
         f"    index_1 ({_row(SLEWS)});", "  }",
         f"  cell ({cell}) {{",
         f"    area : {_fmt(res['area'])};",
         f"    cell_leakage_power : {_fmt(res['leak'] * 1e9)};"]
    for when, p in res["leak_when"]:
        L += ["    leakage_power () {", f'      when : "{when}";', f"      value : {_fmt(p * 1e9)};", "    }"]
    L += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
          "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    L += res["body"]
    L += ["  }", "}"]
    return "\n".join(L) + "\n"


def write_if_changed(path: Path, text: str) -> bool:
    """Write `text` to `path` unless the file already holds exactly it (a rebuild leaves the committed
    file, and its time stamp, alone).  The file holds no date or host: the same runs give the same bytes."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return True
