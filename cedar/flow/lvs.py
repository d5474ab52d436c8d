"""LVS with the kit's KLayout deck (run_lvs.py --run_mode=deep) against the xschem CDL.

A comparison counts only when it ran to its end: the deck exited 0, wrote one readable .lvsdb whose
cross-reference pairs the top cell, and its log states one verdict that the cross-reference agrees
with.  Anything else (an unreadable layout, a crash) is an error, never a verdict on the netlists.
Pass = that completed comparison says 'Netlists match', every circuit pair has status Match, and the
layout top cell has exactly the schematic's ports as named pins (the deck alone let an input cut off
from its pin pass), and every subcircuit of the schematic netlist that is one of our cells lists its
ports in its symbol's order (the deck pairs ports by name, so it passed a `.subckt` line with two
ports swapped, which an instance written by position connects the wrong way).  The deck exits 0 when
netlists differ, so its exit status alone decides nothing.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from .common import RUN_LVS, Step, cell_arg, cell_build, kit_python
from .common import run as run_cmd
from .netlist import subckts, symbol_ports


def read_lvsdb(lvsdb: Path, topcell: str) -> dict:
    """What a comparison left in its .lvsdb, read once: 'status' {circuit pair: status} of the
    cross-reference; 'pins' (layout pins, schematic pins) of the top circuit, upper-case; 'errors' the
    entries the comparison logged in the cross-reference section, e.g. the kit deck's strict port
    check ("Port mismatch 'DIS' vs. 'PRE_B'": a circuit that matches with two ports exchanged),
    which klayout.db 0.30 does not read, so they are read from the file's text."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    status = {}
    for cp in lvs.xref().each_circuit_pair():
        a, b = cp.first(), cp.second()
        status[f"{a.name if a else '-'}/{b.name if b else '-'}"] = str(cp.status())
    pins = []
    for nl in (lvs.netlist(), lvs.reference):
        c = nl.circuit_by_name(topcell) or nl.circuit_by_name(topcell.upper())
        pins.append({p.name().upper() for p in c.each_pin()} if c else set())
    text = Path(lvsdb).read_text()
    xref = text[text.rfind("\nZ(") + 1:] if "\nZ(" in text else ""
    errors = [re.sub(r"\\(.)", r"\1", m) for m in re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)", xref)]
    return {"status": status, "pins": tuple(pins), "errors": errors}


def port_order(cdl: Path, topcell: str, top_ports: list[str] | None = None,
               cells_dir: Path | None = None) -> tuple[list[str], list[str]]:
    """(errors, differences) of the port order of the schematic netlist's subcircuits.  Each
    `.subckt` of one of our cells (a folder cells/<name>/ with a symbol) must list its ports in the
    symbol's order (cedar.flow.netlist.symbol_ports); the top cell's reference is `top_ports` if given
    (a block: its Verilog's order), else its symbol.  Errors: no `.subckt` of the top cell, no
    reference order for it, a symbol whose order cannot be read, or a netlist that cannot be read."""
    errors, diffs = [], []
    try:
        subs = subckts(cdl)
    except (OSError, UnicodeDecodeError) as e:
        return [f"cannot read the port order of {Path(cdl).name}: {e}"], []
    if not any(n.upper() == topcell.upper() for n, _ in subs):
        errors.append(f"{Path(cdl).name} has no .subckt {topcell}")
    for name, ports in subs:
        given = name.upper() == topcell.upper() and top_ports is not None
        try:
            ref = list(top_ports) if given else symbol_ports(name, cells_dir)
        except ValueError as e:
            errors.append(f"port order of {name} unreadable: {e}")
            continue
        if ref is None:
            if name.upper() == topcell.upper():
                errors.append(f"no reference port order for {topcell}: no symbol "
                              f"cells/{topcell}/{topcell}.sym and none given")
            continue
        if [p.upper() for p in ports] != [p.upper() for p in ref]:
            diffs.append(f"port order of .subckt {name} in {Path(cdl).name}: {' '.join(ports)}; "
                         f"{'given' if given else 'its symbol'}: {' '.join(ref)}")
    return errors, diffs


def run(gds: Path, cdl: Path, topcell: str, run_dir: Path,
        top_ports: list[str] | None = None) -> tuple[bool, dict]:
    """Run LVS; return (ok, info).  info['verdict'] is 'match', 'mismatch' (the comparison ran to its
    end and found the netlists, the top cell's pins or a subcircuit's port order different:
    info['messages'] says how) or 'error' (no completed comparison, or no port order to compare
    with: info['errors'] says why, e.g. the deck could not read the layout).  ok is verdict ==
    'match'; an error is never a verdict on the netlists.  `top_ports`: the top cell's reference port
    order where it has no symbol (see port_order).  A missing input file raises FileNotFoundError
    before anything is written."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    for f in (gds, cdl):
        if not f.is_file():
            raise FileNotFoundError(f"LVS input missing: {f}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    rc, text = run_cmd([kit_python(), RUN_LVS, f"--layout={gds}", f"--netlist={cdl}",
                        f"--topcell={topcell}", "--run_mode=deep", f"--run_dir={run_dir}"],
                       run_dir / "run_lvs.log", cwd=run_dir)
    info: dict = {"rc": rc, "messages": [], "errors": [], "status": {}}
    errors = info["errors"]
    if rc != 0:
        errors.append(f"kit deck exited with status {rc}")
        errors += [m.group(1) for m in re.finditer(r"^.*\| ERROR +\| +- (.+)$", text, re.M)][:4]
    said = [v for v in ("Netlists match", "Netlists don't match") if v in text]
    if len(said) != 1:
        errors.append(f"the log states {len(said)} comparison verdicts ('Netlists match' / "
                      f"'Netlists don't match'), not one")
    dbs = list(run_dir.glob("*.lvsdb"))
    if len(dbs) != 1:
        errors.append(f"{len(dbs)} .lvsdb files written, not one")
    else:
        try:
            got = read_lvsdb(dbs[0], topcell)
        except Exception as e:  # noqa: BLE001 - an unreadable result is no comparison
            errors.append(f"cannot read {dbs[0].name}: {e}")
        else:
            info["status"], info["xref_errors"] = got["status"], got["errors"]
            # The deck's compare can pair a schematic port with an unlabelled layout net when the
            # labelled piece was cut off (seen here: input cut from its pin, still "match").
            # Sign-off also needs every schematic port present as a layout pin, by name.
            lay, sch = got["pins"]
            if not any(k.split("/")[0].upper() == topcell.upper() for k in info["status"]):
                errors.append(f"the cross-reference holds no pair for {topcell}: {info['status']}")
            if not sch:
                errors.append(f"the schematic netlist has no subcircuit {topcell} with ports")
            info["pins"] = {"missing": sorted(sch - lay), "extra": sorted(lay - sch)}
    order_errors, info["port_order"] = port_order(cdl, topcell, top_ports)
    errors += order_errors
    bad = {k: v for k, v in info["status"].items() if v != "Match"}
    if not errors and said == ["Netlists match"] and (bad or info["xref_errors"]):
        errors.append(f"the log says 'Netlists match' but the cross-reference gives {info['status']}, "
                      f"errors {info['xref_errors']}")
    if not errors and said == ["Netlists don't match"] and not (bad or info["xref_errors"]):
        errors.append(f"the log says 'Netlists don't match' but the cross-reference gives no reason: "
                      f"{info['status']}")
    if errors:
        info["verdict"] = "error"
        return False, info
    if bad:
        info["messages"].append(f"Netlists don't match; cross-reference: {bad}")
    if info["xref_errors"]:
        info["messages"].append(f"Netlists don't match; comparison log: {info['xref_errors']}")
    if info["pins"]["missing"] or info["pins"]["extra"]:
        info["messages"].append(f"top-level pins differ: {info['pins']}")
    info["messages"] += info["port_order"]
    info["verdict"] = "mismatch" if info["messages"] else "match"
    return info["verdict"] == "match", info


def main(argv=None) -> int:
    cell = cell_arg(argv)
    step = Step(cell, "lvs")
    b = cell_build(cell)
    gds, cdl = b / f"{cell}.gds", b / f"{cell}.cdl"
    for f in (gds, cdl):
        if not f.exists():
            step.note(f"missing {f}")
            return step.finish(False)
    ok, info = run(gds, cdl, cell, b / "lvs")
    step.note(f"layout {gds} vs schematic {cdl}")
    step.note(f"verdict: {info['verdict']}; circuits: {info['status']}")
    for m in info["errors"] + info["messages"]:
        step.note(m)
    step.note(f"run dir: {b / 'lvs'}")
    return step.finish(ok)


if __name__ == "__main__":
    raise SystemExit(main())
