# ---------------------------------------------------------------------------
# kit.py  SG13G2 PCells, wires and vias for the drawn cells
# ---------------------------------------------------------------------------
import os
import sys

KLAYOUT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KLAYOUT + "/python", KLAYOUT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "NWell":     (31, 0),
    "nBuLay":    (32, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
        "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Cut size, cut space and the metal enclosure of one cut, in nm
CUT = {"Cont": (160, 180, 50), "Via1": (190, 220, 50), "Via2": (190, 220, 50),
       "Via3": (190, 220, 50), "Via4": (190, 220, 50), "TopVia1": (420, 420, 420)}
# Least width of a wire, in nm
WIDTH = {"GatPoly": 130, "Metal1": 160, "Metal2": 200, "Metal3": 200,
         "Metal4": 200, "Metal5": 200, "TopMetal1": 1640}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Drawing:
    """Shapes, cuts and labels added to one cell, in nm."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, name, b):
        self.cell.shapes(layer(self.layout, name)).insert(b)
        return b

    def label(self, name, text, x, y):
        lay = self.layout.layer(*TEXT[name])
        self.cell.shapes(lay).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def pin(self, name, text, b):
        self.rect(name, b)
        c = b.center()
        self.label(name, text, c.x, c.y)

    def place(self, child, x, y, mirror=False, rotation=0):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, mirror, x, y)))

    def cuts(self, cut, b):
        """As many cuts as fit in box b, enclosure taken inside b."""
        size, space, enc = CUT[cut]
        inner = b.enlarged(-enc, -enc) if cut != "TopVia1" else b.enlarged(-enc, -enc)
        nx = max(1, (inner.width() + space) // (size + space))
        ny = max(1, (inner.height() + space) // (size + space))
        if nx > 3 and ny > 3 and cut != "TopVia1":
            # arrays beyond 3 x 3 need the wider space (V1.b1 to V4.b1)
            space = 290 if cut != "Cont" else 200
            nx = max(1, (inner.width() + space) // (size + space))
            ny = max(1, (inner.height() + space) // (size + space))
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        x0 = b.center().x - span_x // 2
        y0 = b.center().y - span_y // 2
        x0 -= x0 % 5
        y0 -= y0 % 5
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(cut, db.Box(x, y, x + size, y + size))

    def via(self, bottom, top, b):
        """Metal pads and cuts from metal bottom up to metal top over box b."""
        i, j = METALS.index(bottom), METALS.index(top)
        for k in range(i, j + 1):
            self.rect(METALS[k], b)
        for k in range(i, j):
            self.cuts(CUTS[k], b)

    def stack(self, bottom, top, x, y):
        """One cut per level from metal bottom up to metal top, centred at (x, y).

        Pads are as small as the rules allow: 0.4 um squares, 0.62 um on
        Metal5 under a TopVia1 and 1.64 um on TopMetal1.
        """
        i, j = METALS.index(bottom), METALS.index(top)
        for k in range(i, j + 1):
            h = 200
            if METALS[k] == "TopMetal1":
                h = 820
            elif METALS[k] == "Metal5" and j > k:
                h = 310
            self.rect(METALS[k], box(x - h, y - h, x + h, y + h))
        for k in range(i, j):
            h = CUT[CUTS[k]][0] // 2
            self.rect(CUTS[k], box(x - h, y - h, x + h, y + h))

    def wire(self, name, x1, y1, x2, y2, width=None):
        """A straight wire of the given width between two centre points."""
        w = width or WIDTH[name]
        h = w // 2
        return self.rect(name, box(x1 - h, y1 - h, x2 + h, y2 + h))


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------
_VARIANTS = {}


def mos_cell(layout, kind, w, l, ng=1):
    """One PCell variant per size; w is the total width in um."""
    key = (id(layout), kind, w, l, ng)
    if key not in _VARIANTS:
        _VARIANTS[key] = layout.create_cell(kind, "SG13_dev",
                                            {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    return _VARIANTS[key]


class Mos:
    """A placed transistor with its strips and gates in the parent's nm.

    strips[0], strips[2], ... are one side (the schematic's drain when the
    first strip is taken as drain), strips[1], strips[3], ... the other.
    """

    def __init__(self, drawing, kind, w, l, ng, x, y):
        self.drawing = drawing
        self.kind = kind
        cell = mos_cell(drawing.layout, kind, w, l, ng)
        drawing.place(cell, x, y)
        m1 = db.Region(cell.begin_shapes_rec(layer(drawing.layout, "Metal1"))).merged()
        po = db.Region(cell.begin_shapes_rec(layer(drawing.layout, "GatPoly"))).merged()
        act = db.Region(cell.begin_shapes_rec(layer(drawing.layout, "Activ"))).merged()
        shift = db.Vector(x, y)
        self.strips = sorted((b.bbox().moved(shift) for b in m1.each()), key=lambda b: b.left)
        self.gates = sorted((b.bbox().moved(shift) for b in po.each()), key=lambda b: b.left)
        self.active = act.bbox().moved(shift)
        self.bbox = cell.bbox().moved(shift)

    def gate_pads(self, indices, level=0, top=True, min_length=600, span=None, pitch=550,
                  joined=True):
        """Contact the chosen gates at one level beyond the active edge.

        Level 1 sits one pitch (at least 550 nm) beyond level 0, so two gate
        nets of one device can both leave on the same side. Returns the
        joined Metal1 bar, or with joined unset one Metal1 pad per gate, which
        keeps Metal1 off the device's other gates.
        """
        d = self.drawing
        chosen = [self.gates[i] for i in indices]
        if top:
            y1 = self.active.top + 220 + pitch * level
            y2 = y1 + 300
        else:
            y2 = self.active.bottom - 220 - pitch * level
            y1 = y2 - 300
        cy = (y1 + y2) // 2
        cy -= cy % 5
        for g in chosen:
            d.rect("GatPoly", box(g.left, min(g.bottom, y1), g.right, max(g.top, y2)))
            cx = g.center().x
            cx -= cx % 5
            half = max(150, g.width() // 2)
            d.rect("GatPoly", box(cx - half, y1, cx + half, y2))
            d.rect("Cont", box(cx - 80, cy - 80, cx + 80, cy + 80))
        if not joined:
            xs = [g.center().x - g.center().x % 5 for g in chosen]
            return [d.rect("Metal1", box(x - 160, cy - 160, x + 160, cy + 160)) for x in xs]
        x1 = chosen[0].center().x - 160
        x2 = chosen[-1].center().x + 160
        x1, x2 = widened(x1, x2, min_length)
        if span:
            x1, x2 = min(x1, span[0]), max(x2, span[1])
        return d.rect("Metal1", box(x1, cy - 160, x2, cy + 160))

    def strap(self, indices, y, height=300, min_length=600, outside=False):
        """Metal2 bar at centre y over the chosen strips, one Via1 pad each.

        With outside set, the strips are first drawn on in Metal1 from the
        active edge to the bar, for devices too narrow to hold the bar.
        """
        d = self.drawing
        chosen = [self.strips[i] for i in indices]
        h = height // 2
        for s in chosen:
            cx = s.center().x
            cx -= cx % 5
            if outside:
                d.rect("Metal1", box(s.left, s.top if y > s.top else s.bottom, s.right, y))
            pad = box(cx - 145, y - h, cx + 145, y + h)
            d.rect("Metal1", pad)
            d.cuts("Via1", pad)
        x1 = chosen[0].center().x - 145
        x2 = chosen[-1].center().x + 145
        x1, x2 = widened(x1, x2, min_length)
        return d.rect("Metal2", box(x1, y - h, x2, y + h))


def widened(x1, x2, least):
    """The span x1..x2 grown evenly to at least the given length, on the 5 nm grid."""
    if x2 - x1 < least:
        grow = (least - (x2 - x1)) // 2
        grow += grow % 5
        x1, x2 = x1 - grow, x2 + grow
    return x1, x2


def pcell(layout, name, params):
    """One variant of any kit PCell per layout and parameter set."""
    key = (id(layout), name, tuple(sorted(params.items())))
    if key not in _VARIANTS:
        _VARIANTS[key] = layout.create_cell(name, "SG13_dev", params)
    return _VARIANTS[key]
