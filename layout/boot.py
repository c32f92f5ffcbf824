# ---------------------------------------------------------------------------
# boot.py  bootstraps and the switch group of cint1
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
from kit import box, db  # noqa: E402

# ---------------------------------------------------------------------------
# Sizes in nm
# ---------------------------------------------------------------------------
L = 0.13             # gate length in um
TRACK = 600          # channel track pitch
TRACK_W = 300        # channel track width on Metal2
PAD = 290            # Via1 and Via2 landing pads
COLUMN = 500         # Metal3 column and port width
COLUMN_SPACE = 400
WELL_MARGIN = 650    # Activ inside the isolbox's inner edge
TAP = 1000


def snap(v):
    return v - v % 5


def um(nm):
    return f"{nm / 1000:g}u"


class Dry(kit.Drawing):
    """Takes the geometry of a row without drawing it."""

    def __init__(self, layout):
        self.layout = layout
        self.cell = None

    def rect(self, name, b):
        return b

    def place(self, child, x, y, mirror=False, rotation=0):
        pass

    def cuts(self, cut, b):
        pass


# ---------------------------------------------------------------------------
# Device rows
# ---------------------------------------------------------------------------
class Row:
    """Devices in a row, every terminal reaching one way into a channel.

    With up set the active tops line up at y and the channel lies above,
    otherwise the active bottoms line up at y and the channel lies below.
    Each terminal is (net, x, y) at the edge of its Metal1 facing the channel.
    """

    def __init__(self, drawing, x, y, up=True):
        self.d = drawing
        self.x = x
        self.y = y
        self.up = up
        self.terminals = []
        self.devices = []
        self.extent = box(x, y, x, y)

    def _grow(self, b):
        self.extent = self.extent + b

    def mos(self, kind, w, nets, gap=400):
        left, gate, right = nets
        cell = kit.mos_cell(self.d.layout, kind, w, L, 1)
        height = cell.bbox_per_layer(kit.layer(self.d.layout, "Activ")).height()
        y0 = self.y - height if self.up else self.y
        m = kit.Mos(self.d, kind, w, L, 1, self.x, y0)
        self.devices.append(m)
        s0, s1 = m.strips[0], m.strips[1]
        g = m.gates[0]
        a = m.active

        # gate tab beside the right strip, clear of both strips
        px = snap(s1.center().x + 480)
        if self.up:
            y1 = a.top + 220
            y2 = y1 + 300
            edges = s0.top, s1.top
        else:
            y2 = a.bottom - 220
            y1 = y2 - 300
            edges = s0.bottom, s1.bottom
        cy = snap((y1 + y2) // 2)
        self.d.rect("GatPoly", box(g.left, min(g.bottom, y1), g.right, max(g.top, y2)))
        self.d.rect("GatPoly", box(g.left, y1, px + 150, y2))
        self.d.rect("Cont", box(px - 80, cy - 80, px + 80, cy + 80))
        pad = self.d.rect("Metal1", box(px - 160, cy - 160, px + 160, cy + 160))
        gate_edge = pad.top if self.up else pad.bottom

        self.terminals.append((left, snap(s0.center().x), edges[0]))
        self.terminals.append((right, snap(s1.center().x), edges[1]))
        self.terminals.append((gate, px, gate_edge))
        self._grow(m.bbox + pad)
        self.x = px + 160 + gap
        return m

    def tap(self, kind, net, gap=400):
        y0 = self.y - TAP if self.up else self.y
        if kind == "ptap1":
            cell = kit.pcell(self.d.layout, kind, {"w": "1u", "l": "1u"})
            self.d.place(cell, self.x, y0)
            self._grow(cell.bbox().moved(db.Vector(self.x, y0)))
        else:
            # ntap1 brings its own nBuLay, which leaves a notch against the
            # buried layer that DRC generates inside a wide NWell
            self.d.rect("Activ", box(self.x, y0, self.x + TAP, y0 + TAP))
            for i in range(3):
                for j in range(3):
                    cx, cy = self.x + 80 + 340 * i, y0 + 80 + 340 * j
                    self.d.rect("Cont", box(cx, cy, cx + 160, cy + 160))
            self.d.rect("Metal1", box(self.x + 80, y0 + 30, self.x + 920, y0 + 970))
            self._grow(box(self.x - 240, y0 - 240, self.x + TAP + 240, y0 + TAP + 240))
        m1 = box(self.x + 80, y0 + 30, self.x + 920, y0 + 970)
        edge = m1.top if self.up else m1.bottom
        self.terminals.append((net, self.x + 500, edge))
        self.x += TAP + gap
        return m1

    def skip(self, dx):
        self.x += dx

    def well(self, start, x1, x2):
        """NWell from x1 to x2 over the devices from index start and the taps."""
        devices = self.devices[start:]
        y1 = min(m.active.bottom for m in devices) - 310
        y2 = max(m.active.top for m in devices) + 310
        if self.up:
            y1, y2 = min(y1, self.y - TAP - 240), max(y2, self.y + 240)
        else:
            y1, y2 = min(y1, self.y - 240), max(y2, self.y + TAP + 240)
        return self.d.rect("NWell", box(x1, y1, x2, y2))


# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------
class Channel:
    """Metal2 tracks reached by Metal1 stubs, packed left edge first.

    Nets are taken in the given order, each on the nearest track where it
    fits beside the nets already there. Extra x positions (Metal3 columns,
    via stacks) stretch a net's track.
    """

    def __init__(self, drawing, y, up=True):
        self.d = drawing
        self.y = y
        self.up = up
        self.track = {}
        self.span = {}
        self.level = {}

    def level_y(self, k):
        return self.y + k * TRACK if self.up else self.y - k * TRACK

    def plan(self, terminals, order, extra=None):
        extra = extra or {}
        xs = {}
        for net, x, _ in terminals:
            xs.setdefault(net, []).append(x)
        for net, more in extra.items():
            xs.setdefault(net, []).extend(more)
        levels = []
        for net in order + sorted(set(xs) - set(order)):
            if net not in xs:
                continue
            lo, hi = min(xs[net]) - PAD // 2, max(xs[net]) + PAD // 2
            if hi - lo < 600:
                # M2.d asks 0.144 um2 of a lone pad's track
                lo, hi = snap((lo + hi) // 2 - 300), snap((lo + hi) // 2 + 300)
            k = 0
            while k < len(levels) and any(lo < h + 300 and hi > g - 300 for g, h in levels[k]):
                k += 1
            if k == len(levels):
                levels.append([])
            levels[k].append((lo, hi))
            self.level[net] = k
            self.track[net] = self.level_y(k)
            self.span[net] = (lo, hi)
        self.levels = len(levels)
        return self

    def move(self, y):
        self.y = y
        for net, k in self.level.items():
            self.track[net] = self.level_y(k)

    def far(self):
        """The y just beyond the last track."""
        return self.level_y(self.levels - 1) + (TRACK_W // 2 if self.up else -TRACK_W // 2)

    def draw(self, terminals):
        for net, x, edge in terminals:
            ty = self.track[net]
            self.d.rect("Metal1", box(x - 80, edge, x + 80, ty))
            p = box(x - PAD // 2, ty - PAD // 2, x + PAD // 2, ty + PAD // 2)
            self.d.rect("Metal1", p)
            self.d.cuts("Via1", p)
        for net, (lo, hi) in self.span.items():
            ty = self.track[net]
            self.d.rect("Metal2", box(lo, ty - TRACK_W // 2, hi, ty + TRACK_W // 2))

    def tap_column(self, net, x):
        ty = self.track[net]
        p = box(x - PAD // 2, ty - PAD // 2, x + PAD // 2, ty + PAD // 2)
        self.d.rect("Metal2", p)
        self.d.rect("Metal3", p)
        self.d.cuts("Via2", p)
        return ty


def column(drawing, x, y1, y2, width=COLUMN):
    h = width // 2
    return drawing.rect("Metal3", box(x - h, y1, x + h, y2))


class Columns:
    """Metal3 columns kept clear of each other and of busy areas."""

    def __init__(self):
        self.busy = []

    def block(self, b):
        self.busy.append(b)

    def take(self, want, y1, y2, width=COLUMN, step=50):
        h = width // 2
        for k in range(0, 4000):
            for x in (want + k * step, want - k * step):
                x = snap(x)
                room = box(x - h - COLUMN_SPACE, y1 - COLUMN_SPACE,
                           x + h + COLUMN_SPACE, y2 + COLUMN_SPACE)
                if not any(room.overlaps(b) for b in self.busy):
                    self.busy.append(box(x - h, y1, x + h, y2))
                    return x
        raise RuntimeError("no room for a column")


# ---------------------------------------------------------------------------
# Bootstrap
# ---------------------------------------------------------------------------
BOOTSW = {"cap": 15, "mnb": 3, "mpc": 1, "mpu": 2, "mpt": 3, "mni": 1,
          "mnh": 0.15, "mnk": 1, "mns": 0.5, "mnd": 2}
BOOTVCM = {"cap": 22, "mnb": 6, "mpc": 2, "mpu": 2, "mpt": 8, "mni": 2,
           "mnh": 0.15, "mnk": 1, "mns": 2, "mnd": 4}


# drawn isolbox of each bootstrap, l and w in um, for the well junction that
# extraction leaves out
WELLS = {}


def draw_boot(layout, name, size, inp, out, out_edge="top"):
    """One bootstrap: the NMOS row below, the PMOS row above, the cap over both.

    inp is the input net (IN or VCM) and out the boosted node (GATE or PHASE).
    Ports VDDA, VSS, CK, CKB and inp lie on the bottom edge, out on out_edge.
    """
    cell = layout.create_cell(name)
    d = kit.Drawing(layout, cell)

    # NMOS row: XMNB and its substrate tap, then the isolated well
    low = Row(d, 0, 0, up=True)
    low.tap("ptap1", "VSS")
    low.mos("nmos", size["mnb"], ("BOT", "CKB", "VSS"))
    low.skip(1400)
    well_left = low.x
    low.skip(WELL_MARGIN)
    low.tap("ptap1", "BOT")
    low.mos("nmos", size["mni"], ("BOT", out, inp))
    low.mos("nmos", size["mnh"], ("HOLD", out, "BOT"))
    low.mos("nmos", size["mnk"], ("HOLD", "CK", "BOT"))
    low.mos("nmos", size["mns"], ("BOT", "CK", inp))
    low.mos("nmos", size["mnd"], (out, "HOLD", "BOT"), gap=0)
    deepest = min([m.active.bottom for m in low.devices[1:]] + [-TAP])
    inner = box(well_left, snap(deepest - WELL_MARGIN), snap(low.x + 405), WELL_MARGIN)
    ring = 1050
    WELLS[name] = ((inner.width() + 2 * ring) / 1000, (inner.height() + 2 * ring) / 1000)
    iso = kit.pcell(layout, "isolbox", {
        "l": um(inner.width() + 2 * ring), "w": um(inner.height() + 2 * ring),
        "cont_ring": "U"})
    d.place(iso, inner.left, inner.bottom)
    # the ring's left Metal1 leg carries VDDA up to the channel
    leg_x = inner.left - 540
    leg_top = inner.top + 680
    d.rect("Metal1", box(leg_x - 140, inner.top, leg_x + 140, leg_top))
    low.terminals.append(("VDDA", leg_x, leg_top))

    # PMOS row terminals in x, for planning
    dry = Row(Dry(layout), 0, 0, up=False)
    _pmos_row(dry, size, out)

    # x plan: BOT stack, columns, cap plate, TOP stack
    left = min(low.extent.left, dry.extent.left, leg_x - 140)
    right = max(low.extent.right, dry.extent.right)
    bot_x = left - 1000
    sb_right = bot_x + 400
    col_nets = ["VSS", "CKB", inp, "CK", "VDDA", "HOLD", out]
    xs = {net: bot_x + 2000 + k * 1000 for k, net in enumerate(col_nets)}
    cap_nm = size["cap"] * 1000
    cap_left = sb_right + 200 + 600
    plate = box(cap_left - 600, 0, cap_left + cap_nm + 600, 0)
    top_x = max(right + 1200, plate.right + 750 + 820)

    # channels
    chan_a = Channel(d, max(t[2] for t in low.terminals) + 700, up=True)
    extra_a = {net: [xs[net]] for net in col_nets}
    extra_a["BOT"] = [bot_x]
    # CK kept off HOLD, whose kick at the rising edge sets the stress
    chan_a.plan(low.terminals, ["VDDA", "CK", "VSS", "CKB", "BOT", inp, out, "HOLD"],
                {n: v for n, v in extra_a.items() if n in {t[0] for t in low.terminals}})
    order_b = ["CK", "VDDA", "HOLD", out, "TOP"]
    extra_b = {net: [xs[net]] for net in ["CK", "VDDA", "HOLD", out]}
    extra_b["TOP"] = [top_x]
    chan_b = Channel(d, 0, up=False).plan(dry.terminals, order_b, extra_b)
    top_track = chan_a.far() + 600 + TRACK_W // 2 + (chan_b.levels - 1) * TRACK
    chan_b.move(top_track)

    # PMOS row
    high = Row(d, 0, top_track + TRACK_W // 2 + 900, up=False)
    _pmos_row(high, size, out)
    chan_a.draw(low.terminals)
    chan_b.draw(high.terminals)

    # cap centred on the rows
    rows = low.extent + high.extent
    cap_bottom = snap((rows.bottom + rows.top) // 2 - cap_nm // 2)
    cap = kit.pcell(layout, "cmim", {"w": f"{size['cap']}u", "l": f"{size['cap']}u"})
    d.place(cap, cap_left, cap_bottom)

    # BOT: Metal1 to Metal5 stack, Metal5 tab into the bottom plate
    ty = chan_a.track["BOT"]
    sb = box(bot_x - 400, ty - 400, bot_x + 400, ty + 400)
    d.via("Metal1", "Metal5", sb)
    d.rect("Metal5", box(sb.left, sb.bottom, cap_left, sb.top))

    # TOP: Metal1 to TopMetal1 stack, TopMetal1 bridge onto the top plate
    ty = chan_b.track["TOP"]
    st = box(top_x - 820, ty - 820, top_x + 820, ty + 820)
    d.via("Metal1", "TopMetal1", st)
    d.rect("TopMetal1", box(cap_left + cap_nm - 1640, st.bottom, st.right, st.top))

    # Metal3 columns and ports
    outline = cell.bbox()
    pins = {}
    for net in col_nets:
        x = xs[net]
        ys = [c.tap_column(net, x) for c in (chan_a, chan_b) if net in c.track]
        y1, y2 = min(ys) - PAD // 2, max(ys) + PAD // 2
        if net == out and out_edge == "top":
            y2 = outline.top
            p = box(x - COLUMN // 2, y2 - 1000, x + COLUMN // 2, y2)
        elif net != "HOLD":
            y1 = outline.bottom
            p = box(x - COLUMN // 2, y1, x + COLUMN // 2, y1 + 1000)
        column(d, x, y1, y2)
        if net != "HOLD":
            d.pin("Metal3", net, p)
            pins[net] = [("Metal3", p)]
    return cell, pins


def _pmos_row(row, size, out):
    """XMPC and XMPT in the well at TOP, XMPU in its own well at VDDA."""
    start, x1 = len(row.devices), row.x - 400
    row.tap("ntap1", "TOP")
    row.mos("pmos", size["mpc"], ("VDDA", out, "TOP"))
    row.mos("pmos", size["mpt"], ("TOP", "HOLD", out), gap=0)
    row.well(start, x1, row.x + 150)
    row.skip(1500)
    start, x1 = len(row.devices), row.x - 400
    row.mos("pmos", size["mpu"], ("HOLD", "CK", "VDDA"))
    row.tap("ntap1", "VDDA", gap=0)
    row.well(start, x1, row.x + 240)


def to_origin(cell, pins):
    """Moves the cell's own shapes and its pins so its box starts at 0, 0."""
    shift = db.Trans(-cell.bbox().left, -cell.bbox().bottom)
    cell.transform(shift)
    return cell, {net: [(m, b.transformed(shift)) for m, b in boxes]
                  for net, boxes in pins.items()}


_DRAWN = {}


def draw_bootsw(layout):
    key = (id(layout), "bootsw")
    if key not in _DRAWN:
        _DRAWN[key] = to_origin(*draw_boot(layout, "bootsw", BOOTSW, "IN", "GATE"))
    return _DRAWN[key]


def draw_bootvcm(layout):
    key = (id(layout), "bootvcm")
    if key not in _DRAWN:
        _DRAWN[key] = to_origin(*draw_boot(layout, "bootvcm", BOOTVCM, "VCM", "PHASE", "bottom"))
    return _DRAWN[key]


# ---------------------------------------------------------------------------
# Switch group of one side of cint1
# ---------------------------------------------------------------------------
SIDE_TOP = ["DA", "DB", "R", "S", "W1", "SW1"]
SIDE_BOTTOM = ["VDDA", "VSS", "P1D", "P1DB", "X", "P1", "P2", "VCMI", "S", "W1",
               "VCM", "P2DV"]


def draw_cint1_side(layout):
    """Input, right-plate and output switches of one side with their bootstraps.

    The bootstraps sit at the bottom over a channel of their supplies and
    phases. The switch row lies above them, under a channel that meets the
    capacitor array. Signal and phase columns run up over the bootstraps'
    free Metal3.
    """
    boot, boot_pins = draw_bootsw(layout)
    cell = layout.create_cell("cint1_side")
    d = kit.Drawing(layout, cell)
    outline = boot.bbox()
    gap = 4000
    shift_x = -outline.left
    shift_y = -outline.bottom
    bx = [shift_x, shift_x + outline.width() + gap]
    for x in bx:
        d.place(boot, x, shift_y)
    boot_top = outline.height()
    m3 = kit.layer(layout, "Metal3")
    busy = db.Region(boot.begin_shapes_rec(m3)).merged()
    cols = Columns()
    for x in bx:
        for b in busy.each():
            bb = b.bbox().moved(db.Vector(x, shift_y))
            cols.block(box(bb.left, 0, bb.right, boot_top))

    def pin_x(k, net):
        return bx[k] + boot_pins[net][0][1].center().x

    # switch row
    row_y = boot_top + 1000 + 8000 + 400
    row = Row(d, pin_x(0, "GATE") - 3000, row_y, up=True)
    row.tap("ptap1", "VSS")
    row.mos("nmos", 4, ("DA", "GX", "X"))
    row.mos("nmos", 4, ("X", "GX", "DB"))
    middle = bx[1] - gap // 2
    row.x = max(row.x, middle - 3700)
    row.mos("nmos", 4, ("VCMI", "P1", "R"))
    row.mos("nmos", 4, ("R", "P2", "S"))
    row.x = max(row.x, pin_x(1, "GATE") - 3000)
    row.mos("nmos", 8, ("W1", "GW1", "SW1"))
    row.mos("nmos", 6, ("SW1", "P2DV", "VCM"))
    row.tap("ptap1", "VSS", gap=0)

    # columns from the bottom channel to the top channel
    # VCMI parts X from P1. S runs up the gap between the bootstraps, out from
    # under their bottom plates, which follow X.
    through = ["X", "VCMI", "P1", "P2", "VSS", "S", "W1", "VCM", "P2DV"]
    want = {"X": bx[0] + 8000, "S": middle, "W1": bx[1] + 8000}
    y_low, y_high = -6000, row_y + 6000
    xs = {}
    for net in through:
        if net in want:
            x_pref = want[net]
        else:
            x_pref = xs[through[through.index(net) - 1]] + COLUMN + COLUMN_SPACE
        xs[net] = cols.take(x_pref, y_low, y_high)
    # S sees the bootstrap plates either side, which swing by a supply each
    # phase, so VSS columns flank it over the bootstraps' height.
    shields = [cols.take(xs["S"] + dx, y_low, y_high) for dx in (-1000, 1000)]
    gate_x = {"GX": pin_x(0, "GATE"), "GW1": pin_x(1, "GATE")}
    for net, x in gate_x.items():
        cols.block(box(x - COLUMN // 2, boot_top, x + COLUMN // 2, y_high))

    # top channel
    top_terms = row.terminals
    chan = Channel(d, max(t[2] for t in top_terms) + 700, up=True)
    extra = {net: [x] for net, x in xs.items()}
    extra.update({net: [x] for net, x in gate_x.items()})
    extra["VSS"] += shields
    ports_top = {}
    for net in ["DA", "DB", "R", "SW1"]:
        xt = [t[1] for t in top_terms if t[0] == net]
        ports_top[net] = sum(xt) // len(xt)
    order = ["S", "VSS", "R", "VCMI", "P1", "P2", "X", "GX", "DA", "DB",
             "W1", "GW1", "SW1", "VCM", "P2DV"]
    chan.plan(top_terms, order, extra)
    top_edge = chan.far() + 1500
    for net, x in list(ports_top.items()):
        ty = chan.track[net]
        ports_top[net] = cols.take(x, ty - PAD, top_edge)
        chan.span[net] = (min(chan.span[net][0], ports_top[net] - PAD // 2),
                          max(chan.span[net][1], ports_top[net] + PAD // 2))
    chan.draw(top_terms)

    # bottom channel under the bootstraps
    low_nets = {"VDDA": "VDDA", "VSS": "VSS", "CK": "P1D", "CKB": "P1DB"}
    low_xs = {}
    for k in range(2):
        for pin, net in low_nets.items():
            low_xs.setdefault(net, []).append(pin_x(k, pin))
    low_xs.setdefault("X", []).append(pin_x(0, "IN"))
    low_xs.setdefault("W1", []).append(pin_x(1, "IN"))
    low_xs["X"].append(xs["X"])
    low_xs["W1"].append(xs["W1"])
    low_xs["VSS"] += [xs["VSS"]] + shields
    bottom = Channel(d, -700, up=False)
    bottom.plan([], ["VDDA", "VSS", "P1D", "P1DB", "X", "W1"], low_xs)
    bottom_edge = bottom.far() - 1500

    # bottom ports of the bottom channel, wide supplies
    widths = {"VDDA": 2000, "VSS": 2000, "P1D": COLUMN, "P1DB": COLUMN}
    port_x = {}
    for net, w in widths.items():
        ty = bottom.track[net]
        lo, hi = bottom.span[net]
        x = cols.take((lo + hi) // 2, bottom_edge, ty + PAD, width=w)
        port_x[net] = x
        bottom.span[net] = (min(lo, x - w // 2), max(hi, x + w // 2))
    bottom.draw([])

    pins = {}

    def add_pin(net, b):
        d.pin("Metal3", net, b)
        pins.setdefault(net, []).append(("Metal3", b))

    # bootstrap pins down to the bottom channel
    for k in range(2):
        for pin in ["VDDA", "VSS", "CK", "CKB", "IN"]:
            net = low_nets.get(pin) or ("X" if k == 0 else "W1")
            x = pin_x(k, pin)
            ty = bottom.tap_column(net, x)
            column(d, x, ty - PAD // 2, 500)

    # supplies and bootstrap phases to the bottom edge
    for net, w in widths.items():
        x = port_x[net]
        ty = bottom.tap_column(net, x)
        if w > COLUMN:
            for dx in (-600, 600):
                bottom.tap_column(net, x + dx)
        column(d, x, bottom_edge, ty + PAD // 2, width=w)
        add_pin(net, box(x - w // 2, bottom_edge, x + w // 2, bottom_edge + 1000))

    # through columns
    for net, x in xs.items():
        ys = [chan.tap_column(net, x)]
        if net in bottom.track:
            ys.append(bottom.tap_column(net, x))
        y2 = top_edge if net in SIDE_TOP else max(ys) + PAD // 2
        edge = net in SIDE_BOTTOM and net not in widths
        y1 = bottom_edge if edge else min(ys) - PAD // 2
        column(d, x, y1, y2)
        if edge:
            add_pin(net, box(x - COLUMN // 2, y1, x + COLUMN // 2, y1 + 1000))
        if net in SIDE_TOP:
            add_pin(net, box(x - COLUMN // 2, y2 - 1000, x + COLUMN // 2, y2))

    # shields beside S, with the span over the bootstraps given to cint1 for a
    # Metal4 cover
    for x in shields:
        chan.tap_column("VSS", x)
        bottom.tap_column("VSS", x)
        column(d, x, max(y_low, bottom_edge + 1000), min(y_high, top_edge - 1000))
        pins.setdefault("S shield", []).append(
            ("Metal3", box(x - COLUMN // 2, -1000, x + COLUMN // 2, boot_top + 1000)))

    # boosted gates up from the bootstraps
    for net, x in gate_x.items():
        ty = chan.tap_column(net, x)
        column(d, x, boot_top - 1000, ty + PAD // 2)

    # top ports
    for net, x in ports_top.items():
        ty = chan.tap_column(net, x)
        column(d, x, ty - PAD // 2, top_edge)
        add_pin(net, box(x - COLUMN // 2, top_edge - 1000, x + COLUMN // 2, top_edge))
    return to_origin(cell, pins)


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
def write(layout, cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(cell.cell_index())
    layout.write(path, options)


if __name__ == "__main__":
    for draw in (draw_bootsw, draw_bootvcm, draw_cint1_side):
        layout = kit.new_layout()
        cell, pins = draw(layout)
        write(layout, cell, f"build/layout/{cell.name}.gds")
        b = cell.bbox()
        print(cell.name, b.width() / 1000, b.height() / 1000)
        for net, boxes in pins.items():
            print("  ", net, [str(bx) for _, bx in boxes])
