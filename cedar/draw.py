"""Drawing helpers for CEDAR slices: rectangles on kit layers, contacts, vias, taps, rails, pins.

Coordinates in um.  Sizes and enclosures come from cedar.tech (read from the kit)."""
import json

import klayout.db as db

from cedar import tech

CONT = tech.rule("Cnt.a")          # 0.16 contact
CONT_SP = tech.rule("Cnt.b")       # 0.18
ACT_ENC_CONT = tech.rule("Cnt.c")  # 0.07
POLY_ENC_CONT = tech.rule("Cnt.d") # 0.07
M1_W = tech.rule("M1.a")           # 0.16
M1_END = tech.rule("M1.c1")        # 0.05
V1 = tech.rule("V1.a")             # 0.19
V1_M1_ENC = tech.rule("V1.c")      # 0.01
V1_M1_END = tech.rule("V1.c1")     # 0.05
V1_M2_ENC = tech.rule("M2.c")      # 0.005
V1_M2_END = tech.rule("M2.c1")     # 0.05
V2 = tech.rule("V2.a")             # 0.19
M2_W = tech.rule("M2.a")           # 0.20
GATE_EXT = tech.rule("Gat.c")      # 0.18 poly end cap past Activ


def _snap(v):
    return int(round(v / tech.DBU))


class Slice:
    """One cell being drawn, with named marks (points) written beside the GDS for tests."""

    def __init__(self, name, width):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.name, self.width, self.height = name, width, tech.ROW_H
        self.marks = {}
        self._li = {}

    def li(self, name):
        if name not in self._li:
            ln, dt = tech.layer(name)
            self._li[name] = self.layout.layer(ln, dt)
        return self._li[name]

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(_snap(min(x0, x1)), _snap(min(y0, y1)), _snap(max(x0, x1)), _snap(max(y0, y1)))
        self.cell.shapes(self.li(layer)).insert(box)
        return box

    def label(self, metal, text, x, y, pin_box=None):
        """Port: text on <metal>.text (what the kit's LVS reads) and the pin shape on <metal>.pin."""
        self.cell.shapes(self.li(metal + ".text")).insert(db.Text(text, db.Trans(_snap(x), _snap(y))))
        if pin_box is not None:
            self.rect(metal + ".pin", *pin_box)

    def mark(self, key, x, y):
        self.marks[key] = [round(x, 3), round(y, 3)]

    # ---- composite structures
    def cont(self, xc, yc):
        h = CONT / 2
        self.rect("Cont", xc - h, yc - h, xc + h, yc + h)

    def via1(self, xc, yc, m2_horizontal=True):
        """Via1 with Metal1 landing (endcaps vertical) and Metal2 (endcaps along the track)."""
        h = V1 / 2
        self.rect("Via1", xc - h, yc - h, xc + h, yc + h)
        self.rect("Metal1", xc - h - V1_M1_ENC, yc - h - V1_M1_END, xc + h + V1_M1_ENC, yc + h + V1_M1_END)
        if m2_horizontal:
            self.rect("Metal2", xc - h - V1_M2_END, yc - M2_W / 2, xc + h + V1_M2_END, yc + M2_W / 2)
        else:
            self.rect("Metal2", xc - M2_W / 2, yc - h - V1_M2_END, xc + M2_W / 2, yc + h + V1_M2_END)

    def via2(self, xc, yc, m3_horizontal=False):
        h = V2 / 2
        e = tech.rule("V2.c1")
        self.rect("Via2", xc - h, yc - h, xc + h, yc + h)
        self.rect("Metal2", xc - h - e, yc - M2_W / 2, xc + h + e, yc + M2_W / 2)
        e3, w3 = tech.rule("M3.c1"), tech.SPINE_W / 2
        if m3_horizontal:
            self.rect("Metal3", xc - h - e3, yc - w3, xc + h + e3, yc + w3)
        else:
            self.rect("Metal3", xc - w3, yc - h - e3, xc + w3, yc + h + e3)

    def contact_strip(self, xc, y0, y1):
        """Diffusion contacts in a column from y0 to y1 (Activ must enclose them), Metal1 over them.
        Returns the Metal1 box (y range) drawn."""
        n = max(1, int((y1 - y0 - 2 * ACT_ENC_CONT + CONT_SP) // (CONT + CONT_SP)))
        span = n * CONT + (n - 1) * CONT_SP
        yb = (y0 + y1) / 2 - span / 2
        ys = [yb + i * (CONT + CONT_SP) + CONT / 2 for i in range(n)]
        for yc in ys:
            self.cont(xc, yc)
        return ys[0] - CONT / 2 - M1_END, ys[-1] + CONT / 2 + M1_END

    def poly_contact(self, xc, yc):
        """Gate contact: GatPoly pad around a contact, Metal1 over it (endcaps vertical)."""
        h = CONT / 2 + POLY_ENC_CONT
        self.rect("GatPoly", xc - h, yc - h, xc + h, yc + h)
        self.cont(xc, yc)
        self.rect("Metal1", xc - M1_W / 2, yc - CONT / 2 - M1_END, xc + M1_W / 2, yc + CONT / 2 + M1_END)

    def m1v(self, xc, y0, y1, w=M1_W):
        self.rect("Metal1", xc - w / 2, y0, xc + w / 2, y1)

    def m2h(self, yc, x0, x1, w=M2_W):
        self.rect("Metal2", x0, yc - w / 2, x1, yc + w / 2)

    # ---- template furniture
    def rails_and_taps(self):
        """VSS/VDD Metal1 rails on the kit's rail lines, ptap/ntap strips under them, NWell, pSD,
        boundary: the edge layers line up with the kit's cells so slices abut them."""
        w, H, r = self.width, self.height, tech.RAIL_W / 2
        self.rect("Metal1", 0, -r, w, r)
        self.rect("Metal1", 0, H - r, w, H + r)
        self.label("Metal1", "VSS", w / 2, 0, (0, -r, w, r))
        self.label("Metal1", "VDD", w / 2, H, (0, H - r, w, H + r))
        t = tech.TAP_H / 2
        self.rect("Activ", 0, -t, w, t)          # ptap1: p+ tap to the substrate under VSS
        self.rect("Activ", 0, H - t, w, H + t)   # ntap1: n+ tap to NWell under VDD
        e = tech.PSD_EDGE_EXT
        self.rect("pSD", -e, -t - 0.03, w + e, t + 0.03)
        self.rect("pSD", -e, tech.PSD_P_Y[0], w + e, tech.PSD_P_Y[1])
        self.rect("NWell", -tech.NWELL_EXT, tech.NWELL_Y[0], w + tech.NWELL_EXT, tech.NWELL_Y[1])
        x = CONT
        while x + CONT <= w - CONT + 1e-9:
            self.cont(x + CONT / 2, 0)
            self.cont(x + CONT / 2, H)
            x += tech.SITE_W
        self.rect("prBoundary.boundary", 0, 0, w, H)

    def spine(self, k, pin_name):
        """Clock phase k on the Metal3 spine between the rail bands (tech.UPPER_Y), labelled as a pin."""
        x = tech.spine_x(k)
        y0, y1 = tech.UPPER_Y
        box = (x - tech.SPINE_W / 2, y0, x + tech.SPINE_W / 2, y1)
        self.rect("Metal3", *box)
        self.label("Metal3", pin_name, x, self.height / 2, box)
        return x

    def x_lo(self, layer="Metal2"):
        """Leftmost x a shape on an upper metal may reach (tech.EDGE_GAP inside the edge)."""
        return tech.EDGE_GAP[layer]

    def x_hi(self, layer="Metal2"):
        return self.width - tech.EDGE_GAP[layer]

    def data_out(self, pin_name, x_from):
        """Data-out point: Metal2 stub at DATA_Y from x_from to EDGE_GAP inside the right edge."""
        y = tech.DATA_Y
        box = (min(x_from, self.x_hi() - tech.M2_MIN_LEN), y - tech.DATA_W / 2, self.x_hi(), y + tech.DATA_W / 2)
        self.rect("Metal2", *box)
        self.label("Metal2", pin_name, (box[0] + box[2]) / 2, y, box)

    def data_in(self, pin_name, x_to):
        """Data-in point: Metal2 stub at DATA_Y from EDGE_GAP inside the left edge to x_to."""
        y = tech.DATA_Y
        box = (self.x_lo(), y - tech.DATA_W / 2, max(x_to, self.x_lo() + tech.M2_MIN_LEN), y + tech.DATA_W / 2)
        self.rect("Metal2", *box)
        self.label("Metal2", pin_name, (box[0] + box[2]) / 2, y, box)

    def merge(self):
        """Merge touching shapes per drawn layer (texts untouched) for a clean abstract."""
        for name, li in self._li.items():
            if name.endswith(".text"):
                continue
            region = db.Region(self.cell.shapes(li)).merged()
            self.cell.shapes(li).clear()
            self.cell.shapes(li).insert(region)

    def write(self, path):
        self.merge()
        check_template(self.layout, self.cell)
        self.layout.write(str(path))
        with open(str(path).rsplit(".", 1)[0] + ".marks.json", "w") as f:
            json.dump(self.marks, f, indent=1, sort_keys=True)


class TemplateError(Exception):
    pass


def template_violations(layout, cell):
    """Shapes of `cell` (flattened) on Metal2 and above that break the placement-safe template:
    closer than tech.EDGE_GAP to the left/right edge of the prBoundary, or inside a rail band
    (tech.RAIL_GAP about y = 0 and y = ROW_H).  Returns a list of strings, empty when safe."""
    bl = layout.find_layer(*tech.layer("prBoundary.boundary"))
    if bl is None or cell.bbox_per_layer(bl).empty():
        return [f"{cell.name}: no prBoundary"]
    b = cell.dbbox_per_layer(bl)
    bad = []
    for m in tech.UPPER_METALS:
        li = layout.find_layer(*tech.layer(m))
        if li is None:
            continue
        g, r = tech.EDGE_GAP[m], tech.RAIL_GAP[m]
        region = db.Region(cell.begin_shapes_rec(li)).merged()
        for poly in region.each():
            bx = poly.bbox().to_dtype(layout.dbu)
            if bx.left < b.left + g - 1e-6 or bx.right > b.right - g + 1e-6:
                bad.append(f"{cell.name}: {m} {bx} within {g} um of the left/right cell edge")
            if bx.bottom < b.bottom + r - 1e-6 or bx.top > b.top - r + 1e-6:
                bad.append(f"{cell.name}: {m} {bx} inside a rail band ({r} um about y = 0 / {tech.ROW_H})")
    return bad


def check_template(layout, cell):
    """Raise TemplateError naming the cell, layer and shape when the layout is not placement-safe."""
    bad = template_violations(layout, cell)
    if bad:
        raise TemplateError("not placement-safe:\n  " + "\n  ".join(bad))
