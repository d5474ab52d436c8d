"""Phase timing of cedar_clkgen3 versus input frequency (datasheet), at tt and ss.

    python cells/cedar_clkgen3/char.py [--mode schematic|extracted] [--corners tt ss] [--out build/cedar_clkgen3/char]

Per frequency: widths of PRE, EVAL, DIS, the three non-overlap gaps (10 % points, see
cedar.char.dpa.phase_check), whether every cycle passed the phase-order check, and the
generator's supply charge per input cycle.  Writes <out>/phases_<corner>.json and a plot.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from cedar.char import dpa  # noqa: E402
from cedar.sim import ngspice, wave  # noqa: E402

FREQS = [50e6, 100e6, 200e6, 300e6, 400e6, 500e6, 600e6, 700e6, 800e6, 900e6, 1000e6, 1100e6, 1200e6, 1400e6, 1600e6]
NCYC = 8
DUT_NODES = {"A": "vss", "A_B": "vss", "Y": "yt", "Y_B": "ytb", "VDD": "vdd_dut", "VSS": "vss",
             "PRE_B": "pre_b", "EVAL": "eval", "DIS": "dis", "EQ_B": "dis_b"}


def inst(name, cell, nl, suffix):
    pins = dpa.ports(nl, cell)
    return f"{name} " + " ".join(DUT_NODES[p] + (suffix if p in ("Y", "Y_B") else "") for p in pins) + f" {cell}"


def deck(corner, mode, f, out, gen_nl=None):
    moslib, vdd, temp = dpa.CORNERS[corner]
    T = 1 / f
    nl = {c: dpa.netlist(c, mode) for c in ("cedar_tdpl_inv", "cedar_crtdpl_inv")}
    subs = {"@CORNER@": corner, "@MOSLIB@": moslib, "@VDD@": f"{vdd:g}", "@TEMP@": f"{temp:g}",
            "@NETKIND@": mode, "@FREQ@": f"{f:g}", "@CPHI@": dpa.CPHI,
            "@GEN_NETLIST@": str(gen_nl or dpa.netlist(dpa.GEN, mode)),
            "@TDPL_NETLIST@": str(nl["cedar_tdpl_inv"]), "@CRTDPL_NETLIST@": str(nl["cedar_crtdpl_inv"]),
            "@TDPL_INST@": inst("XT", "cedar_tdpl_inv", nl["cedar_tdpl_inv"], "1"),
            "@CRTDPL_INST@": inst("XC", "cedar_crtdpl_inv", nl["cedar_crtdpl_inv"], "2"),
            "@THALF@": f"{T/2 - 20e-12:.4e}", "@TPER@": f"{T:.4e}", "@TSTEP@": f"{T/500:.4e}",
            "@TSTOP@": f"{NCYC*T:.4e}", "@OUT@": str(out)}
    t = (dpa.CASES / "clkgen_sweep.cir").read_text()
    for k, v in subs.items():
        t = t.replace(k, v)
    return t


def point(corner, mode, f, wd, gen_nl=None):
    wd = Path(wd).resolve()
    out = wd / "w.dat"
    ngspice.run(deck(corner, mode, f, out, gen_nl), wd, f"cedar_clkgen3 {corner} {f / 1e6:g} MHz")
    w = wave.load(out)
    vdd = dpa.CORNERS[corner][1]
    ok, rows = dpa.phase_check(w, vdd, 1 / f)
    good = [r for r in rows if "pre_w" in r]
    keys = ["pre_w", "eval_w", "dis_w", "gap_pre_eval", "gap_eval_dis", "gap_dis_pre", "gap_eval_disb"]
    res = {k: (float(np.min([r[k] for r in good])) if good else float("nan")) for k in keys}
    t = w["time"]
    T = 1 / f
    m = t >= 2 * T
    q = -wave.integrate(t[m], w["i(vgen)"][m]) / ((t[-1] - 2 * T) / T)
    res.update(freq=f, ok=bool(ok), q_cycle=q, e_cycle=q * vdd, ncycles=len(rows))
    out.unlink(missing_ok=True)
    return res


def valid_max(rows):
    """Highest swept frequency below which (inclusive) every swept point passed the phase check."""
    best = None
    for r in sorted(rows, key=lambda r: r["freq"]):
        if not r["ok"]:
            break
        best = r["freq"]
    return best


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--mode", default="schematic")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--out", default="build/cedar_clkgen3/char")
    ap.add_argument("--freqs", nargs="+", type=float, default=FREQS, help="input clock frequencies (Hz)")
    a = ap.parse_args()
    outd = Path(a.out)
    outd.mkdir(parents=True, exist_ok=True)
    for c in a.corners:
        rows = []
        for f in a.freqs:
            r = point(c, a.mode, f, outd / f"run_{c}")
            rows.append(r)
            print(f"{c} {f/1e6:6.0f} MHz ok={r['ok']} PRE {r['pre_w']*1e12:6.0f} EVAL {r['eval_w']*1e12:6.0f} "
                  f"DIS {r['dis_w']*1e12:6.0f} ps | gaps pre>eval {r['gap_pre_eval']*1e12:5.0f} eval>dis "
                  f"{r['gap_eval_dis']*1e12:5.0f} dis>pre {r['gap_dis_pre']*1e12:5.0f} eval>dis_b "
                  f"{r['gap_eval_disb']*1e12:5.0f} ps | E {r['e_cycle']*1e15:6.1f} fJ/cycle", flush=True)
        (outd / f"phases_{c}_{a.mode}.json").write_text(json.dumps(rows, indent=1))
        fmax = valid_max(rows)
        print(f"{c}: phases valid at every swept frequency up to {fmax/1e6:.0f} MHz" if fmax else f"{c}: no valid point")
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(1, 2, figsize=(11, 4))
        for c in a.corners:
            rows = json.loads((outd / f"phases_{c}_{a.mode}.json").read_text())
            fs = [r["freq"] / 1e6 for r in rows]
            for k in ("pre_w", "eval_w", "dis_w"):
                ax[0].plot(fs, [r[k] * 1e12 for r in rows], marker="o", label=f"{k[:-2]} {c}")
            for k in ("gap_pre_eval", "gap_eval_dis", "gap_dis_pre", "gap_eval_disb"):
                ax[1].plot(fs, [r[k] * 1e12 for r in rows], marker=".", label=f"{k[4:]} {c}")
        ax[0].set(xlabel="input clock (MHz)", ylabel="min phase width (ps, 10 % points)")
        ax[1].set(xlabel="input clock (MHz)", ylabel="min non-overlap gap (ps)")
        ax[1].axhline(0, color="k", lw=0.5)
        for x in ax:
            x.legend(fontsize=6)
        fig.tight_layout()
        fig.savefig(outd / f"phases_{a.mode}.png", dpi=120)
    except ImportError:
        pass


if __name__ == "__main__":
    main()
