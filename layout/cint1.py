# ---------------------------------------------------------------------------
# cint1.py  floorplan and wiring of the first complex integrator
# ---------------------------------------------------------------------------
"""Places the capacitor array, the four switch groups with the shared VCM
bootstrap, and the two OTAs, and wires them in three horizontal channels.

    $PYTHON_EXE layout/cint1.py build/layout

writes cint1.gds and, for the checks of each piece alone, ota.gds,
bootsw.gds and bootvcm.gds.
"""
import itertools
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
import ota  # noqa: E402
import boot  # noqa: E402
import caps  # noqa: E402

db = kit.db

# ---------------------------------------------------------------------------
# Rules of the wiring
# ---------------------------------------------------------------------------
SIGNAL = 400          # track and stub width
TOP_PLATE = 300       # top-plate track width
PITCH = 1000          # track pitch
RAIL = 2000           # supply track width
MARGIN = 1500         # between a row's edge and the first track
STUB_SPACE = 700      # least distance between two stubs' centres
CLEAR = 500           # added room on each side of a top-plate track

SUPPLIES = ("VDDA", "VSS")
# top-plate nets, shielded by VSS tracks on both sides
SHIELDED = ("SIP", "SIN", "SQP", "SQN", "RIP", "RIN", "RQP", "RQN")
# a VSS track that no pin reaches, between quiet lines and phases
SHIELD = "VSS shield"
# nets that swing each phase: DAC plates and inputs
MOVING = re.compile(r"^(D[IQ][PN][AB]|X[IQ][PN])$")
HOP_SHIELD = 600      # half width of a VSS plate under a crossing
HOP_CLEAR = 500       # plate beyond a crossed track


class Placed:
    """A piece placed in cint1, with its pins moved into cint1's frame."""

    def __init__(self, drawing, piece, x, y, mirror=False, rename=None):
        cell, pins = piece
        trans = db.Trans(db.Trans.M90, x, y) if mirror else db.Trans(0, False, x, y)
        drawing.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        self.bbox = cell.bbox().transformed(trans)
        rename = rename or {}
        self.pins = {}
        for name, shapes in pins.items():
            net = rename.get(name, name)
            self.pins.setdefault(net, []).extend((m, b.transformed(trans)) for m, b in shapes)

    def pin(self, net, edge):
        """The pin box of net on the top or bottom edge."""
        shapes = [(m, b) for m, b in self.pins.get(net, []) if m in ("Metal3", "Metal4")]
        if not shapes:
            raise KeyError(f"no Metal3 or Metal4 pin {net}")
        if edge == "top":
            return max(shapes, key=lambda s: s[1].top)
        return min(shapes, key=lambda s: s[1].bottom)


class Channel:
    """Horizontal Metal3 tracks between a lower and an upper row of pieces.

    Each net takes one track and every pin reaches it by a Metal4 stub. A
    net of the Q path shares the row of its I mirror, so the wiring of the two
    paths is one mirror image. The rows of one group may come in any order, and
    the first order in which no two stubs meet is drawn.
    """

    def __init__(self, drawing, bottom, top):
        self.drawing = drawing
        self.bottom = bottom
        self.top = top
        self.nets = []
        self.tracks = {}
        self.every = []

    def add(self, net, pins, width=SIGNAL, extend=(), group=None, twin=None, clear=0):
        """One row: net with its pins, and optionally twin = (net, pins, extend) beside it."""
        parts = [(net, pins, extend)] + ([twin] if twin else [])
        self.nets.append({"net": net, "parts": parts, "width": width, "group": group, "clear": clear})

    def centres(self, order):
        y = self.bottom + MARGIN
        found = []
        for item in order:
            step = max(PITCH, item["width"] + PITCH - SIGNAL) + 2 * item["clear"]
            centre = y + step // 2
            found.append(centre - centre % 5)
            y += step
        if y + MARGIN > self.top:
            raise ValueError(f"channel holds {y + MARGIN - self.bottom} nm, has {self.top - self.bottom}")
        return found

    @staticmethod
    def clashes(order, centres):
        stubs = []
        for item, centre in zip(order, centres):
            for net, pins, extend in item["parts"]:
                for metal, pin in pins:
                    y = pin.center().y
                    stubs.append((net, pin.center().x, min(y, centre), max(y, centre)))
        found = []
        for i, (net, x, low, high) in enumerate(stubs):
            for other, ox, olow, ohigh in stubs[i + 1:]:
                if other != net and abs(ox - x) < STUB_SPACE and min(high, ohigh) > max(low, olow) - STUB_SPACE:
                    found.append((net, other, x))
        return found

    def arrange(self):
        order = list(self.nets)
        groups = []
        for item in order:
            if item["group"] is not None and item["group"] not in groups:
                groups.append(item["group"])
        for group in groups:
            slots = [i for i, item in enumerate(order) if item["group"] == group]
            members = [order[i] for i in slots]
            names = {part[0] for m in members for part in m["parts"]}
            for trial in itertools.permutations(members):
                for slot, item in zip(slots, trial):
                    order[slot] = item
                clash = [c for c in self.clashes(order, self.centres(order)) if c[0] in names or c[1] in names]
                if not clash:
                    break
            else:
                raise ValueError(f"no order of {sorted(names)} keeps their stubs apart: {clash[:3]}")
        clash = self.clashes(order, self.centres(order))
        if clash:
            raise ValueError(f"stubs meet: {clash[:3]}")
        return order

    def draw(self):
        d = self.drawing
        order = self.arrange()
        stubs = []
        for item, centre in zip(order, self.centres(order)):
            width = item["width"]
            for net, pins, extend in item["parts"]:
                xs = [b.center().x for m, b in pins] + list(extend)
                left, right = min(xs) - SIGNAL, max(xs) + SIGNAL
                track = d.rect("Metal3", kit.box(left, centre - width // 2, right, centre + width // 2))
                self.tracks[net] = track
                self.every.append((net, track))
                stubs += [(net, pin, centre) for pin in pins]
        for net, pin, centre in stubs:
            self.stub(net, pin, centre)

    def crossed(self, net, x, low, high):
        """Tracks of the other kind that a stub of net passes over."""
        if net in SHIELDED:
            kind = lambda other: MOVING.match(other)
        elif MOVING.match(net):
            kind = lambda other: other in SHIELDED
        else:
            return []
        h = SIGNAL // 2
        return [t for other, t in self.every
                if kind(other) and t.left < x + h and t.right > x - h and low < t.center().y < high]

    def stub(self, net, pin, centre):
        d = self.drawing
        metal, pin = pin
        x = pin.center().x
        x -= x % 5
        y = pin.center().y
        h = SIGNAL // 2
        low, high = min(y, centre), max(y, centre)
        d.via("Metal3", "Metal4", kit.box(x - h, centre - h, x + h, centre + h))
        if metal == "Metal3":
            d.via("Metal3", "Metal4", kit.box(x - h, y - h, x + h, y + h))
        crossed = self.crossed(net, x, low, high)
        if not crossed:
            d.rect("Metal4", kit.box(x - h, low - h, x + h, high + h))
            return

        # Where a DAC plate or an input crosses a summing or right-plate
        # track, the stub hops to Metal5 over a VSS plate on Metal4, so that
        # the moving net never faces the quiet one.
        y1 = min(t.bottom for t in crossed) - HOP_CLEAR
        y2 = max(t.top for t in crossed) + HOP_CLEAR
        rails = [t for other, t in self.every if other == "VSS" and t.left < x - HOP_SHIELD and t.right > x + HOP_SHIELD]
        inside = [t for t in rails if y1 < t.center().y < y2]
        rail = inside[0] if inside else min(rails, key=lambda t: min(abs(t.center().y - y1), abs(t.center().y - y2)))
        y1, y2 = min(y1, rail.bottom), max(y2, rail.top)
        plate = kit.box(x - HOP_SHIELD, y1, x + HOP_SHIELD, y2)
        d.rect("Metal4", plate)
        d.via("Metal3", "Metal4", kit.box(x - h, rail.bottom, x + h, rail.top))
        hop1, hop2 = y1 - 2 * SIGNAL, y2 + 2 * SIGNAL
        if hop1 - h < low or hop2 + h > high:
            raise ValueError(f"no room to hop {net} at x {x}")
        d.rect("Metal5", kit.box(x - h, hop1 - h, x + h, hop2 + h))
        d.via("Metal4", "Metal5", kit.box(x - h, hop1 - h, x + h, hop1 + h))
        d.via("Metal4", "Metal5", kit.box(x - h, hop2 - h, x + h, hop2 + h))
        d.rect("Metal4", kit.box(x - h, low - h, x + h, hop1 + h))
        d.rect("Metal4", kit.box(x - h, hop2 - h, x + h, high + h))


def spine(drawing, net, x, tracks, width=SIGNAL):
    """Vertical Metal4 joining the tracks of one net in several channels."""
    h = width // 2
    ys = [t.center().y for t in tracks]
    drawing.rect("Metal4", kit.box(x - h, min(ys) - h, x + h, max(ys) + h))
    for t in tracks:
        half = min(h, t.height() // 2)
        drawing.via("Metal3", "Metal4", kit.box(x - h, t.center().y - half, x + h, t.center().y + half))


def cint1(layout):
    top = layout.create_cell("cint1")
    d = kit.Drawing(layout, top)
    ota_cell = ota.draw(layout)
    side_cell = boot.draw_cint1_side(layout)
    vcm_cell = boot.draw_bootvcm(layout)
    caps_cell = caps.draw(layout)

    # ---------------------------------------------------------------------------
    # Floorplan: OTAs at the bottom, switch groups above, capacitors on top
    # ---------------------------------------------------------------------------
    def size(piece):
        b = piece[0].bbox()
        return b.width(), b.height(), b

    wo, ho, bo = size(ota_cell)
    ws, hs, bs = size(side_cell)
    wv, hv, bv = size(vcm_cell)
    wc, hc, bc = size(caps_cell)
    gap = 4000

    sides = ["IP", "IN", "QN", "QP"]
    # The bias lines and VCMI keep a VSS track between them and the phases. VBN
    # has a high source impedance, and an edge of P1 coupled into it moved the
    # output common mode of both OTAs by 70 mV in P2.
    ch3_nets = ["VSS", "VDDA", "VCM", "VBP", "VBPC", "VBNC", "VBN", SHIELD, "P1", "P1B", "P2", "P2B"]
    ch2_globals = ["VSS", "VDDA", "VCM", "VCMI", SHIELD, "P1", "P1D", "P1DB", "P2", "P2DB", "P2D", "P2DV"]
    mirror = {"IP": "QP", "IN": "QN"}
    ch1_order = []
    for name in mirror:
        ch1_order += ["VSS", "R" + name, "VSS", "S" + name, "VSS",
                      "D%sA" % name, "D%sB" % name, "W1" + name, "SW1" + name]

    def height(count, rails, plates=0):
        return 2 * MARGIN + count * PITCH + rails * (RAIL - SIGNAL) + plates * 2 * CLEAR

    h3 = height(len(ch3_nets), 2)
    h2 = height(len(ch2_globals) + 9, 2, 2)
    h1 = height(len(ch1_order), 0, 4)
    y_ota = h3
    y_side = y_ota + ho + h2
    y_caps = y_side + max(hs, hv) + h1

    # ---------------------------------------------------------------------------
    # Pieces
    # ---------------------------------------------------------------------------
    def at(piece, x_left, y_bottom, mirror=False, rename=None):
        b = piece[0].bbox()
        if mirror:
            return Placed(d, piece, x_left + b.right, y_bottom - b.bottom, True, rename)
        return Placed(d, piece, x_left - b.left, y_bottom - b.bottom, False, rename)

    otas = {
        "I": at(ota_cell, -gap // 2 - wo, y_ota, False,
                {"INP": "SIN", "INN": "SIP", "OUTP": "W1IP", "OUTN": "W1IN"}),
        "Q": at(ota_cell, gap // 2, y_ota, True,
                {"INP": "SQN", "INN": "SQP", "OUTP": "W1QP", "OUTN": "W1QN"}),
    }
    vcm = at(vcm_cell, -wv // 2, y_side, False, {"CK": "P2D", "CKB": "P2DB", "PHASE": "P2DV"})
    placed_sides = {}
    x_positions = {"IN": -wv // 2 - gap - ws, "IP": -wv // 2 - 2 * gap - 2 * ws,
                   "QN": wv // 2 + gap, "QP": wv // 2 + 2 * gap + ws}
    for name in sides:
        rename = {"X": "X" + name, "DA": "D%sA" % name, "DB": "D%sB" % name, "R": "R" + name,
                  "S": "S" + name, "W1": "W1" + name, "SW1": "SW1" + name}
        placed_sides[name] = at(side_cell, x_positions[name], y_side, name.startswith("Q"), rename)
    array = at(caps_cell, -wc // 2, y_caps)

    # VSS cover over S between the bootstraps
    for side in placed_sides.values():
        columns = [b for m, b in side.pins["S shield"]]
        cover = kit.box(min(b.left for b in columns), columns[0].bottom,
                        max(b.right for b in columns), columns[0].top)
        d.rect("Metal4", cover)
        for b in columns:
            for y in (b.bottom, b.top - SIGNAL):
                d.via("Metal3", "Metal4", kit.box(b.left, y, b.right, y + SIGNAL))

    left = min(p.bbox.left for p in [*otas.values(), *placed_sides.values(), vcm, array]) - 3 * gap
    right = max(p.bbox.right for p in [*otas.values(), *placed_sides.values(), vcm, array]) + 3 * gap
    spines = {"VSS": left + 1500, "VDDA": left + 4500, "VCM": left + 6500, "P1": left + 7500,
              "P2": left + 8500}

    # ---------------------------------------------------------------------------
    # Channel 1: capacitors to switch groups
    # ---------------------------------------------------------------------------
    def q_net(net, name):
        return net.replace(name, mirror[name])

    ch1 = Channel(d, y_side + max(hs, hv), y_caps)
    for net in ch1_order:
        if net == "VSS":
            pins = [] if ch1.nets else [array.pin("VSS", "bottom")]
            ch1.add(net, pins, extend=(spines["VSS"], right))
        else:
            name = next(s for s in mirror if net.endswith(s) or net[1:3] == s)
            twin = q_net(net, name)
            plate = net in SHIELDED
            group = None if plate else name
            ch1.add(net, [array.pin(net, "bottom"), placed_sides[name].pin(net, "top")], group=group,
                    twin=(twin, [array.pin(twin, "bottom"), placed_sides[mirror[name]].pin(twin, "top")], ()),
                    width=TOP_PLATE if plate else SIGNAL, clear=CLEAR if plate else 0)
    ch1.draw()

    # ---------------------------------------------------------------------------
    # Channel 2: switch groups to OTAs, and the groups' own lines
    # ---------------------------------------------------------------------------
    ch2 = Channel(d, y_ota + ho, y_side)
    for name in mirror:
        q = mirror[name]
        ch2.add("VSS", [], extend=(spines["VSS"], right))
        ch2.add("S" + name, [placed_sides[name].pin("S" + name, "bottom"), otas["I"].pin("S" + name, "top")],
                twin=("S" + q, [placed_sides[q].pin("S" + q, "bottom"), otas["Q"].pin("S" + q, "top")], ()),
                width=TOP_PLATE, clear=CLEAR)
    ch2.add("VSS", [], extend=(spines["VSS"], right))
    for name in mirror:
        q = mirror[name]
        ch2.add("W1" + name, [placed_sides[name].pin("W1" + name, "bottom"), otas["I"].pin("W1" + name, "top")],
                group="I", twin=("W1" + q, [placed_sides[q].pin("W1" + q, "bottom"),
                                            otas["Q"].pin("W1" + q, "top")], ()))
    for name in mirror:
        q = mirror[name]
        ch2.add("X" + name, [placed_sides[name].pin("X" + name, "bottom")], extend=(left,),
                twin=("X" + q, [placed_sides[q].pin("X" + q, "bottom")], (right,)))
    for net in ch2_globals:
        if net == SHIELD:
            ch2.add("VSS", [], extend=(spines["VSS"], right))
            continue
        pins = [placed_sides[s].pin(net, "bottom") for s in sides if net in placed_sides[s].pins]
        if net in vcm.pins:
            pins.append(vcm.pin(net, "bottom"))
        width = RAIL if net in SUPPLIES else SIGNAL
        extend = (spines[net],) if net in spines else () if net == "P2DV" else (left,)
        ch2.add(net, pins, width, extend)
    ch2.draw()

    # ---------------------------------------------------------------------------
    # Channel 3: OTA lines, where the ports of cint1 are labelled
    # ---------------------------------------------------------------------------
    ch3 = Channel(d, 0, y_ota)
    for net in ch3_nets:
        if net == SHIELD:
            ch3.add("VSS", [], extend=(spines["VSS"], right))
            continue
        pins = [otas[p].pin(net, "bottom") for p in "IQ"]
        width = RAIL if net in SUPPLIES else SIGNAL
        ch3.add(net, pins, width, (spines.get(net, left), right))
    ch3.draw()

    # ---------------------------------------------------------------------------
    # Spines and port labels
    # ---------------------------------------------------------------------------
    for net, x in spines.items():
        tracks = [t for c in (ch1, ch2, ch3) for n, t in c.every if n == net]
        spine(d, net, x, tracks, RAIL if net in SUPPLIES else SIGNAL)

    ports = ["VDDA", "VSS", "VCM", "VCMI", "VBP", "VBPC", "VBNC", "VBN", "P1", "P1B", "P1D", "P1DB",
             "P2", "P2B", "P2D", "P2DB", "XIP", "XIN", "XQP", "XQN", "DIPA", "DIPB", "DINA", "DINB",
             "DQPA", "DQPB", "DQNA", "DQNB", "W1IP", "W1IN", "W1QP", "W1QN", "SW1IP", "SW1IN", "SW1QP", "SW1QN"]
    for net in ports:
        track = next(c.tracks[net] for c in (ch3, ch2, ch1) if net in c.tracks)
        d.label("Metal3", net, track.left + SIGNAL, track.center().y)
    return top


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(cell.cell_index())
    layout.write(path, options)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    layout = kit.new_layout()
    write(layout, cint1(layout), os.path.join(folder, "cint1.gds"))

    # isolated wells by the schematic's bootstrap instances, for layout/merge.py
    with open(os.path.join(folder, "cint1.wells"), "w") as handle:
        handle.write("# written by layout/cint1.py: well net, isolbox l and w in um\n")
        for side in ("IP", "IN", "QP", "QN"):
            for instance in ("xbx", "xbw1"):
                handle.write("%s%s_bot %g %g\n" % ((instance, side.lower()) + boot.WELLS["bootsw"]))
        handle.write("xbvw1_bot %g %g\n" % boot.WELLS["bootvcm"])
    for name, draw in (("ota", ota.draw), ("bootsw", boot.draw_bootsw), ("bootvcm", boot.draw_bootvcm)):
        alone = kit.new_layout()
        write(alone, draw(alone)[0], os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
