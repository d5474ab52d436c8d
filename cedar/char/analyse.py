"""Edge-by-edge analysis of one divide-by-two transient (numpy only)."""
import numpy as np

from cedar.sim.wave import crossings, integrate, load  # noqa: F401 (re-exported for the benches)

from . import config as C


def analyse(path, f, vdd, check=C.CHECK_CYCLES):
    """Check division edge by edge and measure energy and clock-to-Q on one transient (`check` cycles
    checked: CHECK_CYCLES, or the search's short prefix).

    Q is sampled at each rising CLK crossing (50 % VDD, at the cell pin) + SAMPLE_FRAC * period.
    A sample is valid when below LOW_FRAC*VDD (0) or above HIGH_FRAC*VDD (1); otherwise it is 'X'.
    Pass: `check` consecutive input cycles after WARMUP_CYCLES, every sample valid and each
    differing from the one before (check + 1 samples, check alternations).
    """
    d = load(path)
    t, clk, q = d["time"], d["v(clk)"], d["v(q)"]
    idd, iclk = -d["i(vdut)"], -d["i(vclkdrv)"]
    T = 1.0 / f
    r = {"f": f, "pass": False, "reason": ""}
    edges = crossings(t, clk, 0.5 * vdd, True)
    need = C.WARMUP_CYCLES + check + 1
    # clock at the cell pin: must swing past CLK_LOW/CLK_HIGH in every checked cycle (else the driver, not the cell, limits)
    clk_ok = True
    if len(edges) < need:
        r["reason"] = f"only {len(edges)} clock edges at the cell pin (need {need})"
        r["clock_ok"] = False
        return r
    chk = edges[C.WARMUP_CYCLES:C.WARMUP_CYCLES + check + 1]
    for k in range(len(chk) - 1):
        m = (t >= chk[k]) & (t <= chk[k + 1])
        if clk[m].max() < C.CLK_HIGH_FRAC * vdd or clk[m].min() > C.CLK_LOW_FRAC * vdd:
            clk_ok = False
            break
    r["clock_ok"] = clk_ok
    ts = chk + C.SAMPLE_FRAC * T
    qs = np.interp(ts, t, q)
    bits = np.where(qs < C.LOW_FRAC * vdd, 0, np.where(qs > C.HIGH_FRAC * vdd, 1, -1))
    r["samples"] = "".join("01X"[b] if b >= 0 else "X" for b in bits)
    bad = [k for k in range(len(bits)) if bits[k] < 0]
    if bad:
        r["reason"] = f"invalid level at cycle {bad[0]} (Q={qs[bad[0]]:.3f} V)"
    else:
        same = [k for k in range(1, len(bits)) if bits[k] == bits[k - 1]]
        if same:
            r["reason"] = f"no toggle at cycle {same[0]}"
        else:
            r["pass"] = True
    if not clk_ok:
        r["reason"] = (r["reason"] + "; " if r["reason"] else "") + "clock at cell pin has no full swing"
    # energy per input cycle over the checked whole cycles (edge to edge)
    t0, t1 = chk[0], chk[-1]
    n = len(chk) - 1
    r["energy_cell_J"] = vdd * integrate(t, idd, t0, t1) / n
    r["energy_clkdrv_J"] = vdd * integrate(t, iclk, t0, t1) / n
    # clock-to-Q at 50 %: for each checked edge, first Q crossing (either way) after it, within one period
    qr, qf = crossings(t, q, 0.5 * vdd, True), crossings(t, q, 0.5 * vdd, False)
    qx = np.concatenate((qr, qf))
    isrise = np.concatenate((np.ones(len(qr), bool), np.zeros(len(qf), bool)))
    o = np.argsort(qx)
    qx, isrise = qx[o], isrise[o]
    rise_d, fall_d = [], []
    for e in chk[:-1]:
        j = np.searchsorted(qx, e)
        if j < len(qx) and qx[j] - e < T:
            (rise_d if isrise[j] else fall_d).append(qx[j] - e)
    if rise_d:
        r["tcq_rise_s"] = float(np.mean(rise_d))
    if fall_d:
        r["tcq_fall_s"] = float(np.mean(fall_d))
    if rise_d and fall_d:
        r["tcq_s"] = 0.5 * (r["tcq_rise_s"] + r["tcq_fall_s"])
    r["clk_tr_at_pin_s"] = _slew(t, clk, chk[len(chk) // 2], vdd, T)
    return r


def _slew(t, v, e, vdd, T):
    """10-90 % rise time of the clock at the cell pin around edge e."""
    m = (t > e - 0.5 * T) & (t < e + 0.5 * T)
    lo = crossings(t[m], v[m], 0.1 * vdd, True)
    hi = crossings(t[m], v[m], 0.9 * vdd, True)
    if len(lo) and len(hi):
        return float(hi[0] - lo[0])
    return None


def max_rate(points):
    """points: list of dicts sorted by f. Max toggle rate = highest f of the unbroken passing run from the lowest f."""
    best = None
    for p in points:
        if not p["pass"]:
            break
        best = p["f"]
    any_pass = [p["f"] for p in points if p["pass"]]
    return best, (max(any_pass) if any_pass else None)
