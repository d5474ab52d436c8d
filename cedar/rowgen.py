"""Row generator: a slice described as a list of columns, drawn and routed on the CEDAR template.

A slice is one NMOS row and one PMOS row of shared-diffusion devices on the template of
cedar.tech.  Columns alternate between diffusion *strips* and *gates*, left to right:

    ("s", n, p)            strip: n / p is the net contacted in the NMOS / PMOS row, '~' for
                           uncontacted diffusion joining its neighbours, None for no diffusion
    ("g", n, p)            gate: n / p is (gate_net, width_um, name) of the device in that row, or
                           None; when both rows hold a device they share the poly, so same gate net

Gate-to-strip pitch 0.38 (contacted), two strips in a row are 0.51 apart (diffusion break).
Routing: every contacted strip gets a vertical Metal1 strip; every gate a poly contact in the band
between the rows; nets with pins in more than one column are joined on horizontal Metal2 tracks
(TRACKS), assigned by a small search that respects what each column's Metal1 may reach.  VDD and
VSS strips go to the rails.  Ports: clock phases on the Metal3 spine, data in/out on the
template's Metal2 data points, other pins as Metal2 pin shapes on their track.
"""
import itertools

from cedar import tech
from cedar.draw import Slice, GATE_EXT, M1_W

L = 0.13
SD = 0.38             # gate centre to contacted strip centre
BREAK = 0.51          # strip centre to strip centre across a diffusion break
STRIP_HALF = 0.15     # Activ half-width around a contact strip (half contact + Cnt.c)
TRACK_Y = [0.66, 1.08, 1.50, 1.92, 2.34, tech.DATA_Y]
# horizontal routing tracks: Metal2 first, then Metal3 at the same heights (reached by a Via1 +
# Via2 stack); Metal3 tracks stay clear of the clock spine
TRACKS = [("Metal2", y) for y in TRACK_Y] + [("Metal3", y) for y in TRACK_Y]
DATA_T = TRACK_Y.index(tech.DATA_Y)
PAD_LO, PAD_HI = 1.50, 2.02
NY0 = tech.NMOS_Y0
PY1 = tech.PMOS_Y1
N_TOP_M1 = 1.23       # top of an NMOS contact strip's Metal1 (0.8 um device), used for spacing
P_BOT_M1 = 2.31
HV = 0.145            # half height of a via landing (Via1 0.19 + endcap 0.05)


class RowError(Exception):
    pass


def place(columns, x0=0.30):
    xs, x, prev = [], x0, None
    for c in columns:
        if prev is not None:
            x += BREAK if (prev[0] == "s" and c[0] == "s") else SD
        xs.append(round(x, 3))
        prev = c
    return xs


def build(name, columns, ports, width=None, vdd_strip_raise=()):
    """ports: {net: ('spine', k) | ('in',) | ('out',) | ('pin',)}.  Returns the Slice."""
    xs = place(columns)
    w = width or tech.SITE_W * int((xs[-1] + STRIP_HALF + 0.105 + tech.SITE_W - 1e-6) // tech.SITE_W)
    s = Slice(name, w)
    s.rails_and_taps()
    ncol = len(columns)

    def dev(i, row):
        c = columns[i]
        return c[1] if row == "n" else c[2]

    # ---- diffusion
    for row in ("n", "p"):
        def yr(wd):
            return (NY0, NY0 + wd) if row == "n" else (PY1 - wd, PY1)
        for i, c in enumerate(columns):
            d = dev(i, row)
            if c[0] == "g" and d:
                left, right = xs[i - 1], xs[i + 1]
                s.rect("Activ", left, *yr(d[1])[:1], right, yr(d[1])[1])
            if c[0] == "s" and d:
                wds = [dev(j, row)[1] for j in (i - 1, i + 1) if 0 <= j < ncol and columns[j][0] == "g" and dev(j, row)]
                if not wds:
                    continue
                half = STRIP_HALF if d != "~" else BREAK / 2 + 0.01
                y0, y1 = yr(max(wds))
                s.rect("Activ", xs[i] - half, y0, xs[i] + half, y1)

    # ---- gates and pads
    pins = {}           # net -> list of (i, kind)
    for i, c in enumerate(columns):
        if c[0] != "g":
            continue
        n, p = c[1], c[2]
        if n and p and n[0] != p[0]:
            raise RowError(f"column {i}: NMOS gate {n[0]} and PMOS gate {p[0]} share a poly")
        net = (n or p)[0]
        pins.setdefault(net, []).append((i, "g"))
    # ---- strips
    m1 = {}
    for i, c in enumerate(columns):
        if c[0] != "s":
            continue
        for row in ("n", "p"):
            net = dev(i, row)
            if not net or net == "~":
                continue
            wds = [dev(j, row)[1] for j in (i - 1, i + 1) if 0 <= j < ncol and columns[j][0] == "g" and dev(j, row)]
            y0, y1 = (NY0, NY0 + max(wds)) if row == "n" else (PY1 - max(wds), PY1)
            if row == "p" and i in vdd_strip_raise:
                y0 += 0.12
            b0, b1 = s.contact_strip(xs[i], y0, y1)
            if b1 - b0 < 0.6:        # Metal1 minimum area: lengthen short strips into the band
                b0, b1 = (b0, b0 + 0.6) if row == "n" else (b1 - 0.6, b1)
                s.m1v(xs[i], b0, b1)
            m1[(i, row)] = (b0, b1)
            if net == "VSS" and row == "n":
                s.m1v(xs[i], 0, m1[(i, row)][1])
            elif net == "VDD" and row == "p":
                s.m1v(xs[i], m1[(i, row)][0], tech.ROW_H)
            else:
                pins.setdefault(net, []).append((i, row))

    # ---- what each pin may reach: allowed tracks
    def allowed(i, kind, net):
        ok = set(range(len(TRACKS)))
        if kind == "n":
            other = dev(i, "p")
            if other == "VDD":
                lim = (P_BOT_M1 + (0.12 if i in vdd_strip_raise else 0)) - 0.18 - HV
                ok = {t for t in ok if TRACKS[t][1] <= lim}
        if kind == "p":
            other = dev(i, "n")
            if other == "VSS":
                ok = {t for t in ok if TRACKS[t][1] - HV >= N_TOP_M1 + 0.18}
        return ok

    routed = {}
    for net, pl in pins.items():
        if net in ("VDD", "VSS"):
            continue
        cols = {i for i, _ in pl}
        if len(cols) == 1 and net not in ports:
            continue
        routed[net] = pl
    pair_cons = []   # (net_n, net_p): column with different nets in the two rows, both routed
    for i, c in enumerate(columns):
        if c[0] == "s":
            a, b = dev(i, "n"), dev(i, "p")
            if a in routed and b in routed and a != b:
                pair_cons.append((a, b))

    def interval(net):
        x = [xs[i] for i, _ in routed[net]]
        pt = ports.get(net)
        if pt and pt[0] == "spine":
            x.append(tech.spine_x(pt[1]))
        if pt and pt[0] == "in":
            x.append(tech.EDGE_GAP["Metal2"] + HV)
        if pt and pt[0] == "out":
            x.append(w - tech.EDGE_GAP["Metal2"] - HV)
        a0, a1 = min(x) - HV, max(x) + HV
        if a1 - a0 < 0.74:           # Metal2/Metal3 minimum area (0.144 um2 at 0.20 um width)
            c = (a0 + a1) / 2
            a0, a1 = c - 0.37, c + 0.37
        return a0, a1

    choices = {}
    for net, pl in routed.items():
        ok = set(range(len(TRACKS)))
        for i, kind in pl:
            ok &= allowed(i, kind, net)
        pt = ports.get(net)
        if pt and pt[0] in ("in", "out"):
            ok &= {DATA_T}
        if pt and pt[0] == "spine":
            ok &= {t for t in ok if TRACKS[t][0] == "Metal2"}
        if not ok:
            raise RowError(f"net {net}: no track reachable from all its pins")
        choices[net] = sorted(ok)
    order = sorted(routed, key=lambda n: (len(choices[n]), -(interval(n)[1] - interval(n)[0])))
    assign = {}

    M2_PATCH = 0.36   # half length of the Metal2 landing under a Via2 stack (M2.d area)

    def segments(net, t):
        """Shapes a net puts on the routing layers if given track t: (layer, y, x0, x1)."""
        layer, y = TRACKS[t]
        a0, a1 = interval(net)
        segs = [(layer, y, a0, a1)]
        if layer == "Metal3":
            segs += [("Metal2", y, xs[i] - M2_PATCH, xs[i] + M2_PATCH) for i, _ in routed[net]]
        return segs

    def fits(net, t):
        mine = segments(net, t)
        if TRACKS[t][0] == "Metal3":
            a0, a1 = interval(net)
            for k in spines:
                xk = tech.spine_x(k)
                if a0 - 0.1 < xk + 0.31 and xk - 0.31 < a1 + 0.1:
                    return False
        for m, u in assign.items():
            for la, ya, a0, a1 in mine:
                for lb, yb, b0, b1 in segments(m, u):
                    if la == lb and abs(ya - yb) < 0.41 and a0 < b1 + 0.21 and b0 < a1 + 0.21:
                        return False
        for a, b in pair_cons:
            ta = t if a == net else assign.get(a)
            tb = t if b == net else assign.get(b)
            if ta is not None and tb is not None and TRACKS[tb][1] - TRACKS[ta][1] < 0.47:
                return False
        return True

    spines = [pt[1] for pt in ports.values() if pt[0] == "spine"]

    def search(k):
        if k == len(order):
            return True
        net = order[k]
        for t in choices[net]:
            if fits(net, t):
                assign[net] = t
                if search(k + 1):
                    return True
                del assign[net]
        return False

    if not search(0):
        raise RowError("no track assignment found")

    # ---- draw the routing
    pad_y = {}
    for i, c in enumerate(columns):
        if c[0] != "g":
            continue
        net = (c[1] or c[2])[0]
        if net in ("VDD", "VSS"):
            py = PAD_HI if net == "VDD" else PAD_LO
        else:
            py = PAD_LO if TRACKS[assign.get(net, 0)][1] < 1.76 else PAD_HI
        pad_y[i] = py
        bot = NY0 - GATE_EXT if c[1] else py - 0.15
        top = PY1 + GATE_EXT if c[2] else py + 0.15
        s.rect("GatPoly", xs[i] - L / 2, bot, xs[i] + L / 2, top)
        s.poly_contact(xs[i], py)
        if net == "VDD":
            s.m1v(xs[i], py - 0.13, tech.ROW_H)
        elif net == "VSS":
            s.m1v(xs[i], 0, py + 0.13)
    for net, pl in routed.items():
        layer, y = TRACKS[assign[net]]
        pts = sorted(set((xs[i], i, kind) for i, kind in pl))
        last_via = None
        for x, i, kind in pts:
            if kind == "g":
                py = pad_y[i]
                s.m1v(x, max(0.40, min(py, y) - 0.30), min(3.38, max(py, y) + 0.30))
            else:
                b0, b1 = m1[(i, kind)]
                s.m1v(x, min(b0, y - HV), max(b1, y + HV))
            if last_via is not None and x - last_via < 0.6:
                s.rect("Metal1", last_via - 0.105, y - HV, x + 0.105, y + HV)   # bridge, one via
                if layer == "Metal3":
                    s.m2h(y, last_via, x + M2_PATCH)
                continue
            s.via1(x, y)
            if layer == "Metal3":
                s.via2(x, y, m3_horizontal=True)
                s.m2h(y, x - M2_PATCH, x + M2_PATCH)
            last_via = x
        # also join N and P strips of this net in one column straight through the band
        x0, x1 = interval(net)
        pt = ports.get(net)
        if pt and pt[0] == "in":
            x0 = s.x_lo()
        if pt and pt[0] == "out":
            x1 = s.x_hi()
        if layer == "Metal2":
            s.m2h(y, x0, x1)
        else:
            s.rect("Metal3", x0, y - 0.1, x1, y + 0.1)
        if pt and pt[0] == "spine":
            xsp = s.spine(pt[1], net)
            s.via2(xsp, y)
        elif pt and pt[0] in ("in", "out"):
            s.label("Metal2", net, (x0 + x1) / 2, y, (x0, y - 0.1, x1, y + 0.1))
        elif pt:
            s.label(layer, net, (x0 + x1) / 2, y, (x0, y - 0.1, x1, y + 0.1))
    # nets whose only pins are the N and P strips of one column: Metal1 through the band
    for net, pl in pins.items():
        if net in routed or net in ("VDD", "VSS"):
            continue
        cols = {i for i, _ in pl}
        if len(cols) == 1:
            i = cols.pop()
            if (i, "n") in m1 and (i, "p") in m1:
                s.m1v(xs[i], m1[(i, "n")][0], m1[(i, "p")][1])
    s.track_of = {n: TRACKS[t] for n, t in assign.items()}
    # a free x on each port's track, away from its vias, for connections from above
    s.pin_x = {}
    for net, pt in ports.items():
        if net in routed and pt[0] == "pin":
            a0, a1 = interval(net)
            vias = [xs[i] for i, _ in routed[net]]
            cands = [a0 + 0.15 + 0.01 * k for k in range(int((a1 - a0 - 0.3) / 0.01) + 1)]
            s.pin_x[net] = max(cands, key=lambda x: min(abs(x - v) for v in vias))
    s.xs = xs
    return s
