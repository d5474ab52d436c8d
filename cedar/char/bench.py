"""Render the sweep bench (tests/cases/div2_sweep.cir) for one cell and corner, and run it in one ngspice session."""
import time
from pathlib import Path

from cedar.sim import netlists, ngspice
from cedar.sim.netlists import NetlistMissing  # noqa: F401 (raised by netlist_for)

from . import config as C


def netlist_for(cell, mode):
    """(netlist path or None, kind) of the cell under test; the kit reference uses the kit's netlist."""
    if cell == C.REF:
        return None, "kit netlist sg13g2_stdcell.spice (pre-layout)"
    kind = {"extracted": "extracted (klayout-pex 2.5D)", "schematic": "schematic (xschem)"}.get(mode)
    return netlists.netlist(cell, mode, C.BUILD), kind


def freq_token(f):
    return str(int(round(f)))


def render(cell, corner, netlist, netkind, freqs, outdir, trf=None, ncyc=C.SIM_CYCLES, pts=C.PTS_PER_CYCLE):
    """The sweep deck; trf: the ideal source's edge (s), 10 % of the period when None; ncyc: cycles;
    pts: time steps per period at least."""
    moslib, vdd, temp = C.corner(corner)
    dut = (C.CASES / f"dut_{cell}.cir").read_text()
    if netlist is not None:
        dut = dut.replace("@NETLIST@", str(Path(netlist).resolve()))
    t = (C.CASES / "div2_sweep.cir").read_text()
    subs = {
        "@DUT@": dut.rstrip("\n"),
        "@CELL@": cell, "@CORNER@": corner, "@MOSLIB@": moslib,
        "@VDD@": f"{vdd:g}", "@TEMP@": f"{temp:g}", "@NETKIND@": netkind,
        "@CLOAD@": C.CLOAD, "@NCYC@": str(ncyc),
        "@TRF@": "{0.1/fclk}" if trf is None else f"{trf:g}",
        "@PTS_PER_CYCLE@": f"{pts:g}",
        "@FREQS@": " ".join(freq_token(f) for f in freqs),
        "@OUTDIR@": str(outdir),
    }
    for k, v in subs.items():
        t = t.replace(k, v)
    if "@" in "".join(l for l in t.splitlines() if not l.startswith("*")):
        raise RuntimeError("unreplaced placeholder in bench")
    return t


def run(cell, corner, netlist, netkind, freqs, outdir, log=print):
    """The fixed-list sweep (a few stated points, e.g. a test frequency): one batch session."""
    outdir = Path(outdir).resolve()
    deck = render(cell, corner, netlist, netkind, freqs, outdir)
    t0 = time.time()
    log(f"[{cell} {corner}] ngspice: {len(freqs)} frequencies in one session ({outdir / 'sweep.cir'})")
    ngspice.run(deck, outdir, f"{cell} {corner}", name="sweep.cir", log=log, clean_glob="sweep_*.dat")
    missing = [f for f in freqs if not (outdir / f"sweep_{freq_token(f)}.dat").is_file()]
    if missing:
        raise ngspice.SimError(f"[{cell} {corner}] ngspice wrote no data for {len(missing)} frequencies, "
                               f"see {outdir / 'ngspice.log'}")
    log(f"[{cell} {corner}] ngspice done in {time.time() - t0:.0f} s")
    return {f: outdir / f"sweep_{freq_token(f)}.dat" for f in freqs}
