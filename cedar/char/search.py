"""Maximum toggle rate by search, in one ngspice session per cell and corner.

The bench is the same SPICE file as the fixed-grid sweep (tests/cases/div2_sweep.cir, divn_sweep.cir):
its `.control` loop body (`foreach f ... end`) is what one point runs, so the session sends that
body for each frequency the search picks.  Search: from the lowest frequency up in coarse geometric
steps (COARSE) until the first failing point, then bisection (geometric) between the last pass and
the first fail until they are within RESOLUTION of each other.  The figure is the last pass: the
highest frequency of the unbroken run of passes from the lowest point (a failing hole between two
coarse points that pass would not be seen; the coarse step bounds that blind spot).

Two-level search (a bench whose full check is long, e.g. 64 output cycles of a divide-by-16 = 1080
input cycles): the coarse steps and the bisection run a short prefix of the same stimulus (the first
cycles of the full run, checked the same way), then the highest short pass is run in full.  A prefix
that fails is a failure of the full run too (same deck, same first cycles), so every bound from above
is genuine; the figure is always a frequency whose full check passed, and if the full check fails
where the prefix passed, the search goes on below it with full runs until the two bounds are within
RESOLUTION again.  Each point records which check it ran ("check": "short" or "full").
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


class StillPassing(RuntimeError):
    """The search reached its cap without a failing point."""


def _bisect(at, lo, hi, resolution=RESOLUTION):
    """lo passes, hi fails (either order: a downward search has hi below lo)."""
    while max(lo, hi) / min(lo, hi) > 1 + resolution:
        mid = (lo * hi) ** 0.5
        if at(mid)["pass"]:
            lo = mid
        else:
            hi = mid
    return lo, hi


def search(probe, f_start, f_cap, log=print, full=None, down=False, coarse=COARSE, resolution=RESOLUTION):
    """probe(f) -> dict with 'pass'.  Returns (fmax or None, points sorted by f).
    full(f) -> dict: the full check, when probe runs a short prefix of it (two-level search, module
    docstring); the figure is then a frequency whose full check passed.
    down: the same search towards lower frequencies (f_cap below f_start): the lowest frequency of the
    unbroken run of passes from f_start (a minimum input frequency, cedar.char.floor)."""
    pts, fpts = {}, {}

    def at(f, table=pts, fn=probe, what="short" if full else "full"):
        f = float(f)
        if f not in table:
            table[f] = dict(fn(f), check=what)
            log(f"  f={f / 1e9:8.4f} GHz {'PASS' if table[f]['pass'] else 'FAIL'} ({what}) {table[f].get('reason', '')}")
        return table[f]

    lo, hi = None, None
    f = f_start
    step = 1 / coarse if down else coarse
    while (f >= f_cap * (1 - 1e-9)) if down else (f <= f_cap * (1 + 1e-9)):
        if at(f)["pass"]:
            lo, f = f, f * step
        else:
            hi = f
            break
    if lo is None:
        return None, [pts[k] for k in sorted(pts)]
    if hi is None:
        raise StillPassing(f"still passing at the search cap {f_cap / 1e9:g} GHz: move the cap")
    lo, hi = _bisect(at, lo, hi, resolution)
    if full is None:
        return lo, [pts[k] for k in sorted(pts)]

    def at_full(f):
        return at(f, fpts, full, "full")

    flo = None
    for f in sorted((k for k, p in pts.items() if p["pass"] and k <= lo), reverse=True):
        if at_full(f)["pass"]:
            flo = f
            break
        hi = f               # a full failure bounds the figure from above
    if flo is not None:
        flo, hi = _bisect(at_full, flo, hi, resolution)
    return flo, sorted(list(pts.values()) + list(fpts.values()), key=lambda p: (p["f"], p["check"]))


def run_search(deck, workdir, tag, analyse, f_start, f_cap, extra_points=(), log=print, short=None):
    """One session: the search plus any extra points (e.g. the stated energy frequency), which are
    run with the full check.  analyse(datfile, f) -> point dict.  short = (commands, analyse_short):
    the two-level search; `commands` (control lines sent before a short point, e.g. `let ncyc = 200`)
    make the short prefix and analyse_short checks it; before a full point the deck's own setup is
    sent again.  Returns (fmax, points)."""
    circuit, setup, body = split_deck(deck)
    with ngspice.Session(circuit, workdir, tag, name="search.cir") as s:
        s.do(setup)

        def run_point(f, pre, fn, rename=None):
            cmds = point_commands(body, f)
            if rename:
                cmds = [l.replace(*rename) if l.strip().startswith("wrdata") else l for l in cmds]
            s.do(pre + cmds)
            dat = re.findall(r"wrdata\s+(\S+)", "\n".join(cmds))
            if not dat:
                raise RuntimeError(f"[{tag}] loop body writes no data")
            return fn(dat[0], f)

        def probe_full(f):
            return run_point(f, setup if short else [], analyse)

        if short:
            pre, fn = short

            def probe_short(f):
                r = run_point(f, list(pre), fn, rename=("/sweep_", "/short_"))
                return r

            fmax, pts = search(probe_short, f_start, f_cap, log=lambda m: log(f"[{tag}]{m}"), full=probe_full)
        else:
            fmax, pts = search(probe_full, f_start, f_cap, log=lambda m: log(f"[{tag}]{m}"))
        seen = {p["f"] for p in pts if p.get("check", "full") == "full"}
        for f in extra_points:
            if f not in seen:
                log(f"[{tag}]  f={f / 1e9:8.4f} GHz stated point (full)")
                pts.append(dict(probe_full(f), check="full"))
        pts.sort(key=lambda p: (p["f"], p.get("check", "")))
    return fmax, pts
