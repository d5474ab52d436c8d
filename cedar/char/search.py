"""Maximum toggle rate by search, in one ngspice session per cell and corner.

The bench is the same SPICE file as the fixed-grid sweep (tests/cases/div2_sweep.cir, divn_sweep.cir):
its `.control` loop body (`foreach f ... end`) is what one point runs, so the session sends that
body for each frequency the search picks.  Search: from the lowest frequency up in coarse geometric
steps (COARSE) until the first failing point, then bisection (geometric) between the last pass and
the first fail until they are within RESOLUTION of each other.  The figure is the last pass: the
highest frequency of the unbroken run of passes from the lowest point (a failing hole between two
coarse points that pass would not be seen; the coarse step bounds that blind spot).
"""
import re

from cedar.sim import ngspice

COARSE = 1.4          # coarse step ratio
RESOLUTION = 0.01     # the search stops when first-fail / last-pass <= 1 + RESOLUTION


def tok(f):
    return str(int(round(f)))


def split_deck(deck):
    """(deck without its .control block, setup commands, loop body) of a rendered sweep deck."""
    m = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", deck, re.M | re.S)
    if not m:
        raise ValueError("sweep deck has no .control block")
    ctl = m.group(1).splitlines()
    i = next(k for k, l in enumerate(ctl) if l.strip().startswith("foreach f "))
    j = max(k for k, l in enumerate(ctl) if l.strip() == "end")
    setup = [l for l in ctl[:i] if l.strip() and not l.strip().startswith(("echo", "let idx"))]
    body = [l for l in ctl[i + 1:j] if "idx" not in l]
    return deck[:m.start()] + deck[m.end():], setup, body


def point_commands(body, f):
    return [l.replace("{$f}", tok(f)).replace("$f", tok(f)) for l in body]


def search(probe, f_start, f_cap, log=print):
    """probe(f) -> dict with 'pass'.  Returns (fmax or None, points sorted by f)."""
    pts = {}

    def at(f):
        f = float(f)
        if f not in pts:
            pts[f] = probe(f)
            log(f"  f={f / 1e9:8.4f} GHz {'PASS' if pts[f]['pass'] else 'FAIL'} {pts[f].get('reason', '')}")
        return pts[f]

    lo, hi = None, None
    f = f_start
    while f <= f_cap * (1 + 1e-9):
        if at(f)["pass"]:
            lo, f = f, f * COARSE
        else:
            hi = f
            break
    if lo is None:
        return None, [pts[k] for k in sorted(pts)]
    if hi is None:
        raise RuntimeError(f"still passing at the search cap {f_cap / 1e9:g} GHz: raise the cap")
    while hi / lo > 1 + RESOLUTION:
        mid = (lo * hi) ** 0.5
        if at(mid)["pass"]:
            lo = mid
        else:
            hi = mid
    return lo, [pts[k] for k in sorted(pts)]


def run_search(deck, workdir, tag, analyse, f_start, f_cap, extra_points=(), log=print):
    """One session: the search plus any extra points (e.g. the stated energy frequency).
    analyse(datfile, f) -> point dict.  Returns (fmax, points)."""
    circuit, setup, body = split_deck(deck)
    files = {}
    with ngspice.Session(circuit, workdir, tag, name="search.cir") as s:
        s.do(setup)

        def probe(f):
            s.do(point_commands(body, f))
            dat = [w for w in re.findall(r"wrdata\s+(\S+)", "\n".join(point_commands(body, f)))]
            if not dat:
                raise RuntimeError(f"[{tag}] loop body writes no data")
            files[f] = dat[0]
            return analyse(dat[0], f)

        fmax, pts = search(probe, f_start, f_cap, log=lambda m: log(f"[{tag}]{m}"))
        seen = {p["f"] for p in pts}
        for f in extra_points:
            if f not in seen:
                pts.append(probe(f))
        pts.sort(key=lambda p: p["f"])
    return fmax, pts
