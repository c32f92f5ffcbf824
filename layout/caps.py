# ---------------------------------------------------------------------------
# caps.py  cap_cmim array of the first complex integrator
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import box, db  # noqa: E402

CELL = "cint1_caps"

# ---------------------------------------------------------------------------
# Dimensions, nm
# ---------------------------------------------------------------------------
PLATE       = 6200     # Metal5 bottom plate of a 5u x 5u unit
MIM_INSET   = 600
TOP_INSET   = 580      # TopMetal1 top plate inside the Metal5 plate
GAP         = 1600     # plate to plate, between rows and column pairs
AXIS_GAP    = 3600
CLEAR       = 600      # VSS sheets to any other net
PITCH_Y     = PLATE + GAP
TRUNK_PITCH = 1200
EDGE        = 1880     # first trunk from the channel side
CHANNEL     = 2 * EDGE + 3 * TRUNK_PITCH
STUB        = 1640
STUB_SHIFT  = 1640
TRACK_PITCH = 800
WIRE        = 400
WALL        = 300
PIN_W       = 600
PIN_H       = 1000
JOG_NEAR    = 400      # crossing of an I and a Q bus at the axis
JOG_FAR     = 1100

BOTTOM_ROW0 = 1600     # lowest bus of the bottom-plate nets
BOTTOM_PITCH = 700
BAND_LOW    = 13300
Y_DUMMY_LOW = BAND_LOW + 2400
ROWS        = 7

# ---------------------------------------------------------------------------
# Nets and pattern
# ---------------------------------------------------------------------------
OPPOSITE = {"IP": "IN", "IN": "IP", "QP": "QN", "QN": "QP"}
CROSS = {"IP": "QN", "IN": "QP", "QP": "IP", "QN": "IN"}

TOP_PAIRS = ["SIP", "RIP", "SIN", "RIN"]
BOTTOM_PAIRS = ["W1IP", "DIPA", "DIPB", "SW1IP", "W1IN", "DINA", "DINB", "SW1IN"]
CHANNEL_NETS = {"P": ["RIP", "SIP", "SQP", "RQP"], "N": ["RIN", "SIN", "SQN", "RQN"]}
# bottom-plate pins per channel, outer slot first
CHANNEL_PINS = {3: ["W1IP", "DIPA"], 2: ["DIPB", "SW1IP"],
                1: ["W1IN", "DINA"], 0: ["DINB", "SW1IN"]}


def swap(net):
    return net.translate(str.maketrans("IQ", "QI"))


def is_i(net):
    return "I" in net


def plates(side, branch):
    top = ("S" if branch == "Ci" else "R") + side
    bottom = {"Ci": "W1" + side, "CsA": "D" + side + "A", "CsB": "D" + side + "B",
              "Cd": "SW1" + OPPOSITE[side], "Cc": "SW1" + CROSS[side]}[branch]
    return top, bottom


def left_pattern():
    """(column, row) to (side, branch) in the left half, columns counted from the axis.

    Every I unit at (c, r) has its Q partner of the same branch at (c, 6 - r),
    and the mirror half swaps I and Q, so each branch of each side has its
    centroid on the axis and on the middle row. The middle row pairs the two
    columns of a channel, swapped between pairs 0 and 3 (P) and 1 and 2 (N).
    """
    units = {}
    for m in range(4):
        group = "P" if m in (0, 3) else "N"
        i_side, q_side = "I" + group, "Q" + group
        inner, outer = 2 * m, 2 * m + 1
        first = (i_side, q_side) if m in (0, 1) else (q_side, i_side)
        units[(inner, 3)] = (first[0], "Ci")
        units[(outer, 3)] = (first[1], "Ci")
        sampling = "CsA" if m in (0, 1) else "CsB"
        for row, inner_branch, outer_branch in ((0, "Cd", "Cc"), (1, "Cc", "Cd"),
                                                (2, "Ci", sampling)):
            units[(inner, row)] = (i_side, inner_branch)
            units[(inner, 6 - row)] = (q_side, inner_branch)
            units[(outer, row)] = (q_side, outer_branch)
            units[(outer, 6 - row)] = (i_side, outer_branch)
    return units


def track_order(pattern, j, sign):
    """Bottom-plate nets of column j in track order, mirrored where the nets allow.

    The cross units break the I-to-Q swap of the bottom plates (IP takes SW1QN,
    QP takes SW1IP), so only the SW1 tracks of a column may differ from its mirror.
    """
    def nets(half):
        return sorted({plates(side if half < 0 else swap(side), branch)[1]
                       for (c, r), (side, branch) in pattern.items() if c == j})

    left = nets(-1)
    if sign < 0:
        return left
    order = [swap(n) if not n.startswith("SW1") else None for n in left]
    rest = [n for n in nets(1) if n not in order]
    return [n if n is not None else rest.pop(0) for n in order]


def columns():
    """Inner edge of every column and left edge of every channel, in u."""
    u = AXIS_GAP // 2
    col, chan = [], []
    for m in range(4):
        col.append(u)
        u += PLATE
        chan.append(u)
        u += CHANNEL
        col.append(u)
        u += PLATE + GAP
    col.append(u)
    return col, chan


def row_y(r):
    return Y_DUMMY_LOW + (r + 1) * PITCH_Y


Y_TOP_PLATE = row_y(ROWS) + PLATE
BAND_HIGH = Y_TOP_PLATE + 2400
RISE_VIA = BAND_HIGH + 1000
ROOF_LOW = RISE_VIA + 800
TOP_ROW0 = ROOF_LOW + 800
TOP_PITCH = 1200
TOP_EDGE = TOP_ROW0 + 7 * TOP_PITCH + 700


def top_rows(k):
    """Bus rows (A, B) of top-plate pair k, A above."""
    return TOP_ROW0 + (7 - 2 * k) * TOP_PITCH, TOP_ROW0 + (6 - 2 * k) * TOP_PITCH


def bottom_rows(k):
    return (BOTTOM_ROW0 + (15 - 2 * k) * BOTTOM_PITCH,
            BOTTOM_ROW0 + (14 - 2 * k) * BOTTOM_PITCH)


# ---------------------------------------------------------------------------
# Half of the array in distance u from the axis
# ---------------------------------------------------------------------------
class Half:
    def __init__(self, drawing, sign):
        self.d = drawing
        self.sign = sign

    def x(self, u):
        return self.sign * u

    def rect(self, name, u1, y1, u2, y2):
        return self.d.rect(name, box(self.sign * u1, y1, self.sign * u2, y2))

    def box(self, u1, y1, u2, y2):
        return box(self.sign * u1, y1, self.sign * u2, y2)

    def stack(self, bottom, top, u, y):
        self.d.stack(bottom, top, self.sign * u, y)

    def cut(self, name, u, y):
        h = kit.CUT[name][0] // 2
        x = self.sign * u
        self.d.rect(name, box(x - h, y - h, x + h, y + h))

    def net(self, name):
        return swap(name) if self.sign > 0 else name


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def draw(layout):
    cell = layout.create_cell(CELL)
    d = kit.Drawing(layout, cell)
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "5u", "l": "5u"})
    col, chan = columns()
    pattern = left_pattern()
    halves = [Half(d, -1), Half(d, 1)]

    side_u0 = col[8] + PLATE + 400
    side_trunk = [side_u0 + 700 + 1400 * (3 - k) for k in range(4)]
    side_walls = [side_u0 + 1400 * w for w in range(5)]
    u_edge = side_walls[-1] + 450

    holes5 = db.Region()
    holes4 = db.Region()
    centroid = {}
    risers = {}           # net -> [(sign, u)]
    tracks = {}           # net -> [(sign, u)]

    # units and their top-plate stubs
    for h in halves:
        trunk_low = {}
        track_top = {}
        for (j, r), (side, branch) in sorted(pattern.items()):
            top, bottom = plates(h.net(side), branch)
            y = row_y(r)
            u = col[j]
            h.d.place(unit, h.x(u + MIM_INSET) if h.sign > 0 else h.x(u + PLATE - MIM_INSET),
                      y + MIM_INSET)
            key = (h.net(side), branch)
            centroid.setdefault(key, []).append((h.x(u + PLATE // 2), y + PLATE // 2))

            m = j // 2
            names = [h.net(n) for n in CHANNEL_NETS["P" if m in (0, 3) else "N"]]
            t = chan[m] + EDGE + TRUNK_PITCH * names.index(top)
            yc = y + PLATE // 2
            if j % 2 == 0:
                ys = yc - STUB_SHIFT
                h.rect("TopMetal1", u + PLATE - 1000, ys - STUB // 2, t + STUB // 2, ys + STUB // 2)
            else:
                ys = yc + STUB_SHIFT
                h.rect("TopMetal1", t - STUB // 2, ys - STUB // 2, u + 1000, ys + STUB // 2)
            h.stack("Metal4", "TopMetal1", t, ys)
            holes5.insert(box(h.x(t) - 310 - CLEAR, ys - 310 - CLEAR,
                              h.x(t) + 310 + CLEAR, ys + 310 + CLEAR))
            trunk_low[(m, t, top)] = min(trunk_low.get((m, t, top), ys), ys)

            in_column = track_order(pattern, j, h.sign)
            k = in_column.index(bottom)
            ut = u + PLATE // 2 + (2 * k - len(in_column) + 1) * TRACK_PITCH // 2
            h.cut("Via4", ut, y + 300)
            h.cut("Via4", ut, y + PLATE - 300)
            track_top[(ut, bottom)] = max(track_top.get((ut, bottom), 0), y + PLATE - 100)
            holes5.insert(h.box(u, y, u + PLATE, y + PLATE).enlarged(CLEAR, CLEAR))

        # channel trunks, walls and floor
        for (m, t, net), low in trunk_low.items():
            h.rect("Metal4", t - WIRE // 2, low - WIRE // 2, t + WIRE // 2, RISE_VIA + WIRE // 2)
            risers.setdefault(net, []).append((h.sign, t))
        for m in range(4):
            first = chan[m] + EDGE - TRUNK_PITCH // 2
            walls = [first + TRUNK_PITCH * w for w in range(5)]
            h.rect("Metal3", walls[0] - WALL // 2, BAND_LOW, walls[-1] + WALL // 2,
                   TOP_ROW0 - 600)
            for w in walls:
                h.rect("Metal4", w - WALL // 2, BAND_LOW, w + WALL // 2, ROOF_LOW + 100)
                h.rect("Metal5", w - WALL // 2, RISE_VIA - 400, w + WALL // 2, TOP_EDGE)
                h.cut("Via4", w, ROOF_LOW - 500)
                stitches = [BAND_LOW + 1200, BAND_HIGH - 1200]
                stitches += [row_y(r) + PLATE + GAP // 2 for r in range(-1, ROWS)]
                for ys in stitches:
                    h.cut("Via3", w, ys)
                    h.cut("Via4", w, ys)

        # bottom-plate tracks
        for (ut, net), top in track_top.items():
            tracks.setdefault(net, []).append((h.sign, ut, top))

        # dummies, both plates on VSS
        ring = [(j, r) for j in range(9) for r in (-1, ROWS)] + [(8, r) for r in range(ROWS)]
        for j, r in ring:
            u, y = col[j], row_y(r)
            h.d.place(unit, h.x(u + MIM_INSET) if h.sign > 0 else h.x(u + PLATE - MIM_INSET),
                      y + MIM_INSET)
            uc, yc = u + PLATE // 2, y + PLATE // 2
            if j == 8:
                h.rect("TopMetal1", u + PLATE - 1000, yc - STUB // 2, u + PLATE + 2020,
                       yc + STUB // 2)
                h.cut("TopVia1", u + PLATE + 1200, yc)
            elif r < 0:
                h.rect("TopMetal1", uc - STUB // 2, y - 2020, uc + STUB // 2, y + 1000)
                h.cut("TopVia1", uc, y - 1200)
            else:
                h.rect("TopMetal1", uc - STUB // 2, y + PLATE - 1000, uc + STUB // 2,
                       y + PLATE + 2020)
                h.cut("TopVia1", uc, y + PLATE + 1200)

        # side channel of the top-plate nets
        h.rect("Metal5", col[8] + PLATE - 100, 0, u_edge, TOP_EDGE)
        h.rect("Metal3", side_walls[0] - WALL // 2, 0, side_walls[-1] + WALL // 2,
               TOP_ROW0 - 600)
        for w in side_walls:
            low = 0 if w == side_walls[-1] else 1400
            h.rect("Metal4", w - WALL // 2, low, w + WALL // 2, TOP_EDGE)
            for ys in range(2000, TOP_ROW0 - 1000, 5000):
                h.cut("Via3", w, ys)
                h.cut("Via4", w, ys)
        h.rect("Metal4", side_walls[-1] - WALL // 2, 0, side_walls[-1] + 450, PIN_H)

    # centroids of every branch
    for (side, branch), points in centroid.items():
        n = len(points)
        sx = sum(p[0] for p in points)
        sy = sum(p[1] for p in points)
        assert sx == 0 and sy == n * (row_y(3) + PLATE // 2), (side, branch)

    # VSS sheet on Metal5
    sheet = db.Region(box(-col[8] - PLATE, BAND_LOW, col[8] + PLATE, BAND_HIGH))
    cell.shapes(kit.layer(layout, "Metal5")).insert(sheet - holes5)

    # top-plate buses
    pins = {"VSS": []}
    for k, i_net in enumerate(TOP_PAIRS):
        y_a, y_b = top_rows(k)
        bus_pair(d, i_net, risers, y_a, y_b, side_trunk[k], holes4)
        for sign, net in ((-1, i_net), (1, swap(i_net))):
            x = sign * side_trunk[k]
            d.stack("Metal3", "Metal4", x, y_a)
            d.rect("Metal4", box(x - WIRE // 2, 0, x + WIRE // 2, y_a + WIRE // 2))
            pin = box(x - PIN_W // 2, 0, x + PIN_W // 2, PIN_H)
            d.pin("Metal4", net, pin)
            pins[net] = [("Metal4", pin)]

    # risers into the buses
    for net, places in risers.items():
        for sign, t in places:
            x = sign * t
            k = TOP_PAIRS.index(net if is_i(net) else swap(net))
            y_a, y_b = top_rows(k)
            y = y_a if is_i(net) == (sign < 0) else y_b
            d.stack("Metal4", "Metal5", x, RISE_VIA)
            d.rect("Metal5", box(x - WIRE // 2, RISE_VIA - WIRE // 2, x + WIRE // 2, y + WIRE // 2))
            d.stack("Metal3", "Metal5", x, y)
            holes4.insert(box(x - 500, y - 500, x + 500, y + 500))

    # roof over the top-plate buses, walls between them
    roof = db.Region(box(-col[8] - PLATE, ROOF_LOW, col[8] + PLATE, TOP_EDGE))
    cell.shapes(kit.layer(layout, "Metal4")).insert(roof - holes4)
    for i in range(9):
        y = TOP_ROW0 + i * TOP_PITCH - 600
        split = i % 2 == 1 and i < 8
        spans = [(-u_edge, -2000), (2000, u_edge)] if split else [(-u_edge, u_edge)]
        for x1, x2 in spans:
            d.rect("Metal3", box(x1, y - WALL // 2, x2, y + WALL // 2))
        for j in range(9):
            for sign in (-1, 1):
                x = sign * (col[j] + PLATE // 2)
                d.rect("Via3", box(x - 95, y - 95, x + 95, y + 95))
        for w in side_walls:
            for sign in (-1, 1):
                x = sign * w
                d.rect("Via3", box(x - 95, y - 95, x + 95, y + 95))

    # bottom-plate buses, tracks and pins
    pin_u = {}
    for m, names in CHANNEL_PINS.items():
        pin_u[names[0]] = chan[m] + CHANNEL // 2 + 1500
        pin_u[names[1]] = chan[m] + CHANNEL // 2 - 1500
    for k, i_net in enumerate(BOTTOM_PAIRS):
        y_a, y_b = bottom_rows(k)
        bus_pair(d, i_net, {n: [(s, u) for s, u, _ in v] for n, v in tracks.items()},
                 y_a, y_b, pin_u[i_net], None)
        for sign, net in ((-1, i_net), (1, swap(i_net))):
            x = sign * pin_u[i_net]
            d.stack("Metal3", "Metal4", x, y_a)
            d.rect("Metal4", box(x - WIRE // 2, 0, x + WIRE // 2, y_a + WIRE // 2))
            pin = box(x - PIN_W // 2, 0, x + PIN_W // 2, PIN_H)
            d.pin("Metal4", net, pin)
            pins[net] = [("Metal4", pin)]
    for net, places in tracks.items():
        k = BOTTOM_PAIRS.index(net if is_i(net) else swap(net))
        y_a, y_b = bottom_rows(k)
        for sign, ut, top in places:
            x = sign * ut
            y = y_a if is_i(net) == (sign < 0) else y_b
            d.rect("Metal4", box(x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, top))
            d.stack("Metal3", "Metal4", x, y)

    for sign in (-1, 1):
        x = sign * side_walls[-1]
        pin = box(x - WALL // 2, 0, x + 450, PIN_H) if sign > 0 else box(x - 450, 0, x + WALL // 2, PIN_H)
        d.pin("Metal4", "VSS", pin)
        pins["VSS"].append(("Metal4", pin))

    # origin at the lower left corner
    shift = db.Trans(u_edge, 0)
    cell.transform(shift)
    for net in pins:
        pins[net] = [(metal, b.transformed(shift)) for metal, b in pins[net]]
    return cell, pins


def bus_pair(d, i_net, places, y_a, y_b, exit_u, holes4):
    """Buses of an I net and its Q mirror, crossing once at the axis.

    The I net takes row A in the left half and row B in the right half, the Q
    net the other way round. At the axis the I net jogs on Metal3 and the Q net
    passes over it on Metal5, which is the only part that is not mirrored.
    """
    q_net = swap(i_net)
    i_left = [u for s, u in places.get(i_net, []) if s < 0]
    i_right = [u for s, u in places.get(i_net, []) if s > 0]
    q_left = [u for s, u in places.get(q_net, []) if s < 0]
    q_right = [u for s, u in places.get(q_net, []) if s > 0]
    h = WIRE // 2
    far = max(i_left + [exit_u])
    far_q = max(q_right + [exit_u])
    a, b = JOG_NEAR, JOG_FAR

    d.rect("Metal3", box(-far - h, y_a - h, -a + h, y_a + h))
    d.rect("Metal3", box(-a - h, y_b - h, -a + h, y_a + h))
    d.rect("Metal3", box(-a - h, y_b - h, max(i_right) + h, y_b + h))

    d.rect("Metal3", box(a - h, y_a - h, far_q + h, y_a + h))
    d.stack("Metal3", "Metal5", a, y_a)
    d.rect("Metal5", box(a - h, y_b - h, a + h, y_a + h))
    d.rect("Metal5", box(-b - h, y_b - h, a + h, y_b + h))
    d.stack("Metal3", "Metal5", -b, y_b)
    d.rect("Metal3", box(-max(q_left) - h, y_b - h, -b + h, y_b + h))
    if holes4 is not None:
        for x, y in ((a, y_a), (-b, y_b)):
            holes4.insert(box(x - h - 300, y - h - 300, x + h + 300, y + h + 300))


def main():
    layout = kit.new_layout()
    cell, pins = draw(layout)
    os.makedirs("build/layout", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write("build/layout/caps.gds", options)
    bbox = cell.bbox()
    print(f"{CELL}: {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um")
    for net in sorted(pins):
        for metal, b in pins[net]:
            print(f"{net:6s} {metal:7s} {b}")


if __name__ == "__main__":
    main()
