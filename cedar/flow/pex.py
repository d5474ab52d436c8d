"""Parasitic extraction with klayout-pex (kpex) 2.5D engine, run from .venv-pex.

kpex writes `.SUBCKT <cell> <ports in layout order>`, devices `X$1 ... sg13_lv_nmos` (kit models
are subckts, so X instances are right) and layout net names such as `\\$6`.  This step rewrites it to
build/<cell>/pex/<cell>.pex.spice with
  * the subckt port order of the xschem simulation netlist build/<cell>/<cell>.spice,
  * device and net names taken from the schematic through kpex's own LVS cross-reference
    (XMP1, X, n1 ... as in the xschem netlist), unmatched nets as kpex_<n>,
and checks that the result loads and solves an operating point in ngspice with the kit models.
"""
from __future__ import annotations

import gzip
import re
import shutil
import tempfile
from pathlib import Path

from .common import (KIT, Step, cell_arg, cell_build, kpex_exe, tool_env)
from .common import run as run_cmd
from .netlist import spice_value, subckt_ports
from cedar.sim import ngspice


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def _cdl_names(cdl: Path) -> tuple[dict, dict]:
    """Upper-case -> original spelling for nets and devices (device names without 'M' prefix)."""
    nets, devs = {}, {}
    for line in _logical_lines(cdl.read_text()):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            for n in t[2:]:
                if "=" not in n:
                    nets[n.upper()] = n
        elif t[0][0] in "Mm":
            devs[t[0][1:].upper()] = t[0][1:]
            for n in t[1:5]:
                nets.setdefault(n.upper(), n)
    return nets, devs


def _xref_names(lvsdb: Path, cell: str) -> tuple[dict, dict]:
    """From kpex's LVS database: layout net name -> schematic net, layout device id -> schematic name."""
    import klayout.db as db
    with tempfile.TemporaryDirectory() as td:
        path = lvsdb
        if lvsdb.suffix == ".gz":
            path = Path(td) / lvsdb.stem
            path.write_bytes(gzip.decompress(lvsdb.read_bytes()))
        lvs = db.LayoutVsSchematic()
        lvs.read(str(path))
    xref = lvs.xref()
    nets, devs = {}, {}
    for cp in xref.each_circuit_pair():
        if not cp.first() or cp.first().name != cell:
            continue
        for p in xref.each_net_pair(cp):
            if p.first() and p.second():
                nets[p.first().expanded_name()] = p.second().name
        for p in xref.each_device_pair(cp):
            if p.first() and p.second():
                devs[p.first().id()] = p.second().name
    return nets, devs


def rewrite(raw: Path, out: Path, cell: str, ports: list[str], cdl: Path,
            lvsdb: Path | None) -> list[str]:
    """Write the bench-ready netlist; return notes. Raises ValueError on port mismatch."""
    cdl_nets, cdl_devs = _cdl_names(cdl)
    x_nets, x_devs = _xref_names(lvsdb, cell) if lvsdb else ({}, {})
    notes: list[str] = []

    def net(tok: str) -> str:
        raw_name = tok.replace("\\", "")
        sch = x_nets.get(raw_name)
        if sch is not None:
            return cdl_nets.get(sch.upper(), sch)
        if raw_name.upper() in cdl_nets:
            return cdl_nets[raw_name.upper()]
        return "kpex_" + re.sub(r"[^A-Za-z0-9_]", "", raw_name)

    # kpex lists devices in a different order from run to run (same content): the netlist is written in
    # one canonical order (devices by name and connections, parasitics by their terminals and value, then
    # numbered), so that the same layout always gives the same file and the same simulations
    devs, paras, sub_ports = [], [], None
    for line in _logical_lines(raw.read_text()):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        key = t[0].upper()
        if key == ".SUBCKT":
            if t[1] != cell:
                raise ValueError(f"kpex subckt {t[1]} != {cell}")
            sub_ports = [net(p) for p in t[2:]]
        elif key.startswith(".ENDS"):
            continue
        elif key.startswith("X"):
            # X<name> d g s b model params...
            m = re.match(r"X\\?\$?(\d+)$", t[0])
            if m and int(m.group(1)) in x_devs:
                sch = x_devs[int(m.group(1))]
                name = "X" + cdl_devs.get(sch.upper(), sch)
            else:
                name = "Xkpex" + re.sub(r"[^A-Za-z0-9_]", "_", t[0][1:])
            model_i = next(i for i, s in enumerate(t) if i > 0 and s.startswith("sg13"))
            devs.append((name, [net(n) for n in t[1:model_i]] + t[model_i:]))
        elif key.startswith("C") or key.startswith("R"):
            a, b = sorted((net(t[1]), net(t[2])))
            paras.append((t[0][0].upper(), a, b, t[3:]))
        else:
            raise ValueError(f"unexpected line in kpex netlist: {line}")
    devs, paras = _canonical_unnamed(devs, paras)
    body, used = [], set()
    for name, rest in sorted(devs):
        base, k = name, 1
        while name.upper() in used:    # one schematic device drawn as several (fingers)
            k += 1
            name = f"{base}_f{k}"
        used.add(name.upper())
        body.append(" ".join([name, *rest]))
    count = {}
    for kind, a, b, rest in sorted(paras, key=lambda p: (p[0], p[1], p[2], spice_value(p[3][0]), p[3])):
        count[kind] = count.get(kind, 0) + 1
        body.append(" ".join([f"{kind}{count[kind]}", a, b, *rest]))
    if sub_ports is None:
        raise ValueError("no .SUBCKT in kpex netlist")
    if sorted(p.upper() for p in sub_ports) != sorted(p.upper() for p in ports):
        raise ValueError(f"port sets differ: kpex {sub_ports} vs schematic {ports}")
    ndev = sum(1 for b in body if b.startswith("X"))
    ncap = [b for b in body if b.startswith("C")]
    total_c = sum(spice_value(b.split()[3]) for b in ncap)
    notes.append(f"{ndev} devices, {len(ncap)} capacitors, total {total_c * 1e15:.3f} fF")
    unnamed = sorted({n for b in body for n in b.split() if n.startswith("kpex_")})
    if unnamed:
        # kpex runs LVS without device combination; a cell drawn with split devices then does
        # not pair every net with the schematic (kit LVS, with combination, is the sign-off)
        notes.append(f"note: {len(unnamed)} nets without a schematic name (kpex LVS does not "
                     f"combine devices): {' '.join(unnamed)}")
    hdr = [f"* {cell}: klayout-pex 2.5D extraction (caps only), rewritten by cedar.flow.pex",
           f"* source: {raw.name}; ports in xschem order; names from the schematic",
           f".subckt {cell} {' '.join(ports)}"]
    out.write_text("\n".join([*hdr, *body, f".ends {cell}", ""]))
    return notes


def _canonical_unnamed(devs, paras):
    """Nets and devices without a schematic name (kpex_<layout id>, Xkpex<layout id>) renamed kpex_1 ...
    and Xkpex_1 ... in an order that depends on the circuit only: kpex numbers them differently from run to
    run (cedar_clkgen3: 36 such nets), and another numbering sorts the devices differently, which moves the
    simulated leakage by up to 7 % (a nA current read from a long transient).  Each unnamed net is labelled
    by what it connects to (device model, size and terminal, the other terminals' labels, capacitors and
    their far ends), refined until the labels stop splitting (Weisfeiler-Lehman); nets are then numbered
    in label order, devices by their renamed connections."""
    term = lambda r: next(i for i, x in enumerate(r) if x.startswith("sg13"))       # noqa: E731
    unnamed = sorted({n for _, r in devs for n in r[:term(r)] if n.startswith("kpex_")}
                     | {n for _, a, b, _ in paras for n in (a, b) if n.startswith("kpex_")})
    label = {n: "" for n in unnamed}
    lab = lambda n: label.get(n, "=" + n)                                              # noqa: E731
    while unnamed:
        sig = {n: [] for n in unnamed}
        for name, r in devs:
            k = term(r)
            who = "?" if name.startswith("Xkpex") else name
            for i, n in enumerate(r[:k]):
                if n in sig:
                    sig[n].append(("D", who, i, tuple(lab(x) for x in r[:k]), tuple(r[k:])))
        for kind, a, b, rest in paras:
            for n, o in ((a, b), (b, a)):
                if n in sig:
                    sig[n].append(("P", kind, lab(o), tuple(rest)))
        full = {n: repr((label[n], sorted(sig[n]))) for n in unnamed}
        rank = {v: f"{i:04d}" for i, v in enumerate(sorted(set(full.values())))}
        new = {n: rank[full[n]] for n in unnamed}
        done = len(set(new.values())) == len(set(label.values()))
        label = new
        if done:
            break
    order = sorted(unnamed, key=lambda n: (label[n], n))
    ren = {n: f"kpex_{i + 1}" for i, n in enumerate(order)}
    rn = lambda n: ren.get(n, n)                                                       # noqa: E731
    devs = [(name, [rn(x) for x in r[:term(r)]] + r[term(r):]) for name, r in devs]
    paras = [(kind, *sorted((rn(a), rn(b))), rest) for kind, a, b, rest in paras]
    anon = sorted((r, name) for name, r in devs if name.startswith("Xkpex"))
    dren = {name: f"Xkpex_{i + 1}" for i, (_, name) in enumerate(anon)}
    return [(dren.get(name, name), r) for name, r in devs], paras


def smoke_sim(netlist: Path, cell: str, ports: list[str], work: Path) -> tuple[bool, str]:
    """ngspice: load the subckt with the kit models (tt) and solve an operating point."""
    work.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(work)
    conns = []
    for p in ports:
        if p.upper() == "VDD":
            conns.append("V_VDD VDD 0 1.2")
        elif p.upper() in ("VSS", "GND"):
            conns.append(f"V_{p} {p} 0 0")
        else:
            conns.append(f"R_{p} {p} 0 1Meg")
    deck = "\n".join([
        f"* smoke test of {netlist.name}",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {netlist}",
        f"X1 {' '.join(ports)} {cell}",
        *conns,
        ".control", "op", "print all", "quit", ".endc", ".end", ""])
    (work / "smoke.cir").write_text(deck)
    rc, text = run_cmd(["ngspice", "-b", "smoke.cir"], work / "smoke.log", cwd=work, timeout=300)
    bad = re.search(r"(error|not found|unknown|singular|no convergence|cannot)", text, re.I)
    ok = rc == 0 and not bad and re.search(r"^\s*vdd\s*=", text, re.I | re.M) is not None
    return ok, f"ngspice op rc={rc}" + (f", '{bad.group(0)}' in log" if bad else "")


def flatten_cdl(text: str, top: str) -> str:
    """Expand the subckt instances (x...) of `top` recursively into devices, names prefixed with
    the instance path (x1_MP1, x1_X): the flat schematic of a hierarchical cell for kpex."""
    subs, cur = {}, None
    for line in _logical_lines(text):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            subs[cur] = ([p for p in t[2:] if "=" not in p], [])
        elif t[0].lower().startswith(".ends"):
            cur = None
        elif cur:
            subs[cur][1].append(t)

    def expand(name, conn, prefix):
        ports, body = subs[name]
        m = dict(zip(ports, conn))
        out = []
        for t in body:
            if t[0][0] in "xX" and t[-1] in subs:
                nets = [m.get(n, prefix + n) for n in t[1:-1]]
                out += expand(t[-1], nets, prefix + t[0] + "_")
            else:
                nn = [m.get(n, prefix + n) for n in t[1:5]]
                out.append(" ".join([t[0][0] + prefix + t[0][1:], *nn, *t[5:]]))
        return out

    ports = subs[top][0]
    return "\n".join([f".subckt {top} {' '.join(ports)}", *expand(top, ports, ""), ".ends", ""])


def flatten_for_pex(gds: Path, cdl: Path, cell: str, work: Path) -> tuple[Path, Path]:
    """A hierarchical cell is extracted flat: flattened GDS and flattened CDL in `work`."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top.child_cells() == 0:
        return gds, cdl
    work.mkdir(parents=True, exist_ok=True)
    # the children's port labels would become top-level ports once flat: keep only the top's
    for ci in top.called_cells():
        for li in ly.layer_indexes():
            if ly.get_info(li).datatype == 25 or (ly.get_info(li).layer, ly.get_info(li).datatype) == (63, 0):
                ly.cell(ci).shapes(li).clear()
    top.flatten(-1, True)
    fg, fc = work / f"{cell}.gds", work / f"{cell}.cdl"
    ly.write(str(fg))
    fc.write_text(flatten_cdl(Path(cdl).read_text(), cell))
    return fg, fc


def run(gds: Path, cdl: Path, spice: Path, cell: str, out_dir: Path) -> tuple[bool, list[str]]:
    out_dir = Path(out_dir).resolve()
    kdir = out_dir / "kpex"
    if kdir.exists():
        shutil.rmtree(kdir)
    kdir.mkdir(parents=True)
    notes = []
    gds, cdl = flatten_for_pex(Path(gds), Path(cdl), cell, out_dir / "flat")
    rc, _ = run_cmd([kpex_exe(), "extract", "--pdk", "ihp-sg13g2", "--gds", Path(gds).resolve(),
                     "--cell", cell, "--schematic", Path(cdl).resolve(), "--2.5D",
                     "--out-dir", kdir], out_dir / "kpex.log", cwd=out_dir)
    raws = sorted(kdir.rglob(f"{cell}_k25d_pex_netlist.spice"))
    if rc != 0 or not raws:
        return False, [f"kpex rc={rc}, netlist {'found' if raws else 'missing'}; see {out_dir / 'kpex.log'}"]
    lvsdbs = sorted(raws[0].parent.glob(f"{cell}.lvsdb*"))
    if not lvsdbs:
        notes.append("no kpex lvsdb: names not mapped to the schematic")
    ports = subckt_ports(Path(spice), cell)
    out = out_dir / f"{cell}.pex.spice"
    try:
        notes += rewrite(raws[0], out, cell, ports, Path(cdl), lvsdbs[0] if lvsdbs else None)
    except ValueError as e:
        return False, notes + [str(e)]
    notes.append(f"wrote {out} (ports {' '.join(ports)})")
    ok, msg = smoke_sim(out, cell, ports, out_dir / "smoke")
    notes.append(msg)
    return ok, notes


def main(argv=None) -> int:
    cell = cell_arg(argv)
    step = Step(cell, "pex")
    b = cell_build(cell)
    files = [b / f"{cell}.gds", b / f"{cell}.cdl", b / f"{cell}.spice"]
    missing = [str(f) for f in files if not f.exists()]
    if missing:
        step.note("missing " + ", ".join(missing))
        return step.finish(False)
    ok, notes = run(*files, cell, b / "pex")
    for n in notes:
        step.note(n)
    return step.finish(ok)


if __name__ == "__main__":
    raise SystemExit(main())
