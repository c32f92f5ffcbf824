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
PLATE        = 6200    # Metal5 bottom plate of a 5u x 5u unit
MIM_INSET    = 600
GAP          = 1600    # plate to plate, between rows and column pairs
AXIS_GAP     = 3600
CLEAR        = 600     # VSS sheet to other nets, the wide-metal space of M5.f
PITCH_Y      = PLATE + GAP
ROWS         = 7
TRUNK_PITCH  = 2000
EDGE         = 1880    # first trunk, clear of the stub landings
CHANNEL      = 2 * EDGE + 3 * TRUNK_PITCH
STUB         = 1640
STUB_SHIFT   = 1640
LANDING      = 910     # stub via beside the plate, 0.6 um clear of its Metal5
TRACK_PITCH  = 1200
WIRE         = 200
WALL         = 300
THIN         = 200     # channel walls, widened only under their Via4 stitches
PIN_W        = 600
PIN_H        = 1000
JOG_NEAR     = 400     # where an I bus and its Q mirror cross at the axis
JOG_FAR      = 1100
BALANCE      = 1600    # I bus beyond its last trunk, for the Metal5 crossing of its Q mirror

BOTTOM_ROW0  = 1600
BOTTOM_PITCH = 1400
BAND_LOW     = BOTTOM_ROW0 + 15 * BOTTOM_PITCH + 1150
Y_DUMMY_LOW  = BAND_LOW + 2400
TOP_PITCH    = 3600


def row_y(r):
    return Y_DUMMY_LOW + (r + 1) * PITCH_Y


BAND_HIGH = row_y(ROWS) + PLATE + 2400
TOP_ROW0  = BAND_HIGH + TOP_PITCH
TOP_EDGE  = TOP_ROW0 + 8 * TOP_PITCH - TOP_PITCH // 2 + WALL // 2

# ---------------------------------------------------------------------------
# Nets and pattern
# ---------------------------------------------------------------------------
OPPOSITE = {"IP": "IN", "IN": "IP", "QP": "QN", "QN": "QP"}
CROSS    = {"IP": "QN", "IN": "QP", "QP": "IP", "QN": "IN"}

TOP_PAIRS    = ["RIP", "RIN", "SIP", "SIN"]
BOTTOM_PAIRS = ["W1IP", "DIPA", "DIPB", "SW1IP", "W1IN", "DINA", "DINB", "SW1IN"]

# trunks of a channel, nearest the axis first
CHANNEL_NETS = {"P": ["SQP", "RQP", "RIP", "SIP"], "N": ["SQN", "RQN", "RIN", "SIN"]}

# pins of the left half: channel and distance from its first trunk
PINS = {
    "SIP":  (3, 6000), "RIP":  (3, 4000), "W1IP": (3, 2000),
    "DIPA": (3, 1000), "DIPB": (3, 0),    "SW1IP": (3, -1000),
    "SIN":  (2, 6000), "RIN":  (2, 4000), "W1IN": (2, 2000),
    "DINA": (2, 1000), "DINB": (2, 0),    "SW1IN": (2, -1000),
}
# VSS walls beside the top-plate exits, down to the bottom edge
EXIT_WALLS = [3000, 5000, 7000]


def swap(net):
    return net.translate(str.maketrans("IQ", "QI"))


def is_i(net):
    return "I" in net


def plates(side, branch):
    """Top-plate and bottom-plate nets of one unit."""
    top = ("S" if branch == "Ci" else "R") + side
    bottom = {"Ci": "W1" + side, "CsA": "D" + side + "A", "CsB": "D" + side + "B",
              "Cd": "SW1" + OPPOSITE[side], "Cc": "SW1" + CROSS[side]}[branch]
    return top, bottom


def left_pattern():
    """(column, row) to (side, branch) in the left half, columns counted from the axis.

    Every I unit at (c, r) has its Q partner of the same branch at (c, 6 - r),
    and the right half is the mirror image with I and Q swapped, so every branch
    of every side has its centroid on the axis and on the middle row. In the
    middle row the two columns of a channel pair up, swapped between channels
    0 and 3 (P) and between channels 1 and 2 (N).
    """
    units = {}
    for m in range(4):
        group = "P" if m in (0, 3) else "N"
        i_side, q_side = "I" + group, "Q" + group
        inner, outer = 2 * m, 2 * m + 1
        middle = (i_side, q_side) if m in (0, 1) else (q_side, i_side)
        units[(inner, 3)] = (middle[0], "Ci")
        units[(outer, 3)] = (middle[1], "Ci")
        sampling = "CsA" if m in (0, 1) else "CsB"
        for row, inner_branch, outer_branch in ((0, "Cd", "Cc"), (1, "Cd", "Cc"),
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
    """Inner edge of every column and of every channel, in u."""
    u = AXIS_GAP // 2
    column, channel = [], []
    for m in range(4):
        column.append(u)
        u += PLATE
        channel.append(u)
        u += CHANNEL
        column.append(u)
        u += PLATE + GAP
    column.append(u)
    return column, channel


def top_rows(k):
    """Bus rows (A, B) of top-plate pair k, A above."""
    return TOP_ROW0 + (7 - 2 * k) * TOP_PITCH, TOP_ROW0 + (6 - 2 * k) * TOP_PITCH


def bottom_rows(k):
    return (BOTTOM_ROW0 + (15 - 2 * k) * BOTTOM_PITCH,
            BOTTOM_ROW0 + (14 - 2 * k) * BOTTOM_PITCH)


# ---------------------------------------------------------------------------
# One half, in distance u from the axis
# ---------------------------------------------------------------------------
class Half:
    def __init__(self, drawing, sign):
        self.d = drawing
        self.sign = sign

    def x(self, u):
        return self.sign * u

    def box(self, u1, y1, u2, y2):
        return box(self.sign * u1, y1, self.sign * u2, y2)

    def rect(self, name, u1, y1, u2, y2):
        return self.d.rect(name, self.box(u1, y1, u2, y2))

    def stack(self, bottom, top, u, y):
        self.d.stack(bottom, top, self.sign * u, y)

    def cut(self, name, u, y):
        h = kit.CUT[name][0] // 2
        x = self.sign * u
        self.d.rect(name, box(x - h, y - h, x + h, y + h))

    def net(self, name):
        return swap(name) if self.sign > 0 else name


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
def draw(layout):
    cell = layout.create_cell(CELL)
    d = kit.Drawing(layout, cell)
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "5u", "l": "5u"})
    column, channel = columns()
    pattern = left_pattern()
    halves = [Half(d, -1), Half(d, 1)]
    outer_plate = column[8] + PLATE
    side_wall = outer_plate + 1800
    u_edge = side_wall + 450

    holes = db.Region()
    centroid = {}
    trunks = {}          # net -> [(sign, u, lowest y)]
    tracks = {}          # net -> [(sign, u, highest y)]

    for h in halves:
        # units, stubs to the channel trunks, vias to the tracks
        trunk_low = {}
        track_top = {}
        for (j, r), (side, branch) in sorted(pattern.items()):
            top, bottom = plates(h.net(side), branch)
            u, y = column[j], row_y(r)
            mim = u + MIM_INSET if h.sign > 0 else u + PLATE - MIM_INSET
            d.place(unit, h.x(mim), y + MIM_INSET)
            centroid.setdefault((h.net(side), branch), []).append(
                (h.x(u + PLATE // 2), y + PLATE // 2))
            holes.insert(h.box(u, y, u + PLATE, y + PLATE).enlarged(CLEAR, CLEAR))

            m = j // 2
            names = [h.net(n) for n in CHANNEL_NETS["P" if m in (0, 3) else "N"]]
            t = channel[m] + EDGE + TRUNK_PITCH * names.index(top)
            # The top plate drops to Metal3 just outside its bottom plate, because
            # TopMetal1 stubs across the channel couple strongly to each other.
            # The inner column's stub runs below the plate centre and the outer
            # column's above it.
            yc = y + PLATE // 2
            if j % 2 == 0:
                ys = yc - STUB_SHIFT
                ul = u + PLATE + LANDING
            else:
                ys = yc + STUB_SHIFT
                ul = u - LANDING
            h.rect("TopMetal1", u + PLATE // 2, ys - STUB // 2, ul, ys + STUB // 2)
            h.stack("Metal3", "TopMetal1", ul, ys)
            h.rect("Metal3", ul, ys - WIRE // 2, t, ys + WIRE // 2)
            h.stack("Metal3", "Metal4", t, ys)
            trunk_low[(t, top)] = min(trunk_low.get((t, top), ys), ys)

            order = track_order(pattern, j, h.sign)
            k = order.index(bottom)
            ut = u + PLATE // 2 + (2 * k - len(order) + 1) * TRACK_PITCH // 2
            h.cut("Via4", ut, y + 300)
            h.cut("Via4", ut, y + PLATE - 300)
            track_top[(ut, bottom)] = max(track_top.get((ut, bottom), 0), y + PLATE - 150)

        for (t, net), low in trunk_low.items():
            trunks.setdefault(net, []).append((h.sign, t, low))
        for (ut, net), top in track_top.items():
            tracks.setdefault(net, []).append((h.sign, ut, top))

        # Channel walls. The Metal5 sheet stays off the channels, where it would
        # add more to the trunks than it shields.
        for m in range(4):
            holes.insert(h.box(channel[m], row_y(-1), channel[m] + CHANNEL,
                               row_y(ROWS) + PLATE))
            exits = {PINS[n][0] for n in TOP_PAIRS}
            names = [h.net(n) for n in CHANNEL_NETS["P" if m in (0, 3) else "N"]]
            for w in range(5):
                uw = channel[m] + EDGE + TRUNK_PITCH * w - TRUNK_PITCH // 2
                low = BAND_LOW + 600
                if m in exits and uw - channel[m] - EDGE in EXIT_WALLS:
                    low = 0
                # below the lowest summing-node stub the wall beside that trunk
                # is not needed, unless the trunk goes on down to its pin
                if w in (1, 3):
                    net = names[0 if w == 1 else 3]
                    t = channel[m] + EDGE + TRUNK_PITCH * (0 if w == 1 else 3)
                    pin_channel, offset = PINS[net if is_i(net) else swap(net)]
                    to_pin = is_i(net) == (h.sign < 0) and (m, t) == (
                        pin_channel, channel[pin_channel] + EDGE + offset)
                    if not to_pin:
                        low = trunk_low[(t, net)] - 1000
                bottom = low
                # the outer walls give way to the stub landings beside the plates
                # and step out to the plate edge, between the trunks and the columns
                if w in (0, 4):
                    ue = channel[m] if w == 0 else channel[m] + CHANNEL
                    y1, y2 = row_y(0) - 600, row_y(ROWS) + 600
                    h.rect("Metal4", uw - THIN // 2, low, uw + THIN // 2, y1)
                    h.rect("Metal4", ue - THIN // 2, y1 - THIN, ue + THIN // 2, y2 + THIN)
                    h.rect("Metal4", ue, y1 - THIN, uw, y1)
                    h.rect("Metal4", ue, y2, uw, y2 + THIN)
                    low = y2
                # above the summing-node buses only the right-plate trunks go on,
                # and the walls that faced the summing-node trunks end
                high = TOP_EDGE - 600
                if w in (1, 3):
                    high = top_rows(TOP_PAIRS.index("SIP"))[0] + TOP_PITCH // 2
                h.rect("Metal4", uw - THIN // 2, low, uw + THIN // 2, high)
                for ys in (y for y in (BAND_LOW + 1200, BAND_HIGH - 1200) if bottom < y < high):
                    h.rect("Metal4", uw - WALL // 2, ys - 200, uw + WALL // 2, ys + 200)
                    h.cut("Via4", uw, ys)

        # dummy ring, both plates on VSS
        ring = [(j, r) for j in range(9) for r in (-1, ROWS)] + [(8, r) for r in range(ROWS)]
        for j, r in ring:
            u, y = column[j], row_y(r)
            mim = u + MIM_INSET if h.sign > 0 else u + PLATE - MIM_INSET
            d.place(unit, h.x(mim), y + MIM_INSET)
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

        # VSS edge
        h.rect("Metal5", outer_plate - 100, 0, u_edge, TOP_EDGE)
        h.rect("Metal4", side_wall - WALL // 2, 0, side_wall + WALL // 2, TOP_EDGE)
        for ys in range(2000, TOP_EDGE - 1000, 5000):
            h.cut("Via4", side_wall, ys)

    for (side, branch), points in centroid.items():
        n = len(points)
        assert sum(p[0] for p in points) == 0, (side, branch)
        assert sum(p[1] for p in points) == n * (row_y(3) + PLATE // 2), (side, branch)

    sheet = db.Region(box(-outer_plate, BAND_LOW, outer_plate, BAND_HIGH))
    cell.shapes(kit.layer(layout, "Metal5")).insert(sheet - holes)

    pins = {"VSS": []}

    # top-plate buses above the array
    for k, i_net in enumerate(TOP_PAIRS):
        y_a, y_b = top_rows(k)
        bus_pair(d, i_net, trunks, y_a, y_b, None, BALANCE)
    for net, places in trunks.items():
        k = TOP_PAIRS.index(net if is_i(net) else swap(net))
        y_a, y_b = top_rows(k)
        for sign, t, low in places:
            y = y_a if is_i(net) == (sign < 0) else y_b
            x = sign * t
            pin_channel, offset = PINS[net if is_i(net) else swap(net)]
            if is_i(net) == (sign < 0) and t == channel[pin_channel] + EDGE + offset:
                low = 0
                pin = box(x - PIN_W // 2, 0, x + PIN_W // 2, PIN_H)
                d.pin("Metal4", net, pin)
                pins[net] = [("Metal4", pin)]
            else:
                low -= WIRE // 2
            d.rect("Metal4", box(x - WIRE // 2, low, x + WIRE // 2, y + WIRE // 2))
            d.stack("Metal3", "Metal4", x, y)

    for i in range(9):
        y = TOP_ROW0 + i * TOP_PITCH - TOP_PITCH // 2
        split = i % 2 == 1 and i < 8
        spans = [(-u_edge, -2000), (2000, u_edge)] if split else [(-u_edge, u_edge)]
        for x1, x2 in spans:
            d.rect("Metal3", box(x1, y - WALL // 2, x2, y + WALL // 2))
        for sign in (-1, 1):
            x = sign * side_wall
            d.rect("Via3", box(x - 95, y - 95, x + 95, y + 95))

    # bottom-plate buses below the array
    for k, i_net in enumerate(BOTTOM_PAIRS):
        y_a, y_b = bottom_rows(k)
        pin_channel, offset = PINS[i_net]
        u_pin = channel[pin_channel] + EDGE + offset
        bus_pair(d, i_net, tracks, y_a, y_b, u_pin)
        for sign, net in ((-1, i_net), (1, swap(i_net))):
            x = sign * u_pin
            d.stack("Metal3", "Metal4", x, y_a)
            d.rect("Metal4", box(x - WIRE // 2, 0, x + WIRE // 2, y_a + WIRE // 2))
            pin = box(x - PIN_W // 2, 0, x + PIN_W // 2, PIN_H)
            d.pin("Metal4", net, pin)
            pins[net] = [("Metal4", pin)]
    for net, where in tracks.items():
        k = BOTTOM_PAIRS.index(net if is_i(net) else swap(net))
        y_a, y_b = bottom_rows(k)
        for sign, ut, top in where:
            x = sign * ut
            y = y_a if is_i(net) == (sign < 0) else y_b
            d.rect("Metal4", box(x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, top))
            d.stack("Metal3", "Metal4", x, y)

    for sign in (-1, 1):
        x = sign * side_wall
        outward = box(x, 0, x + sign * 450, PIN_H)
        pin = outward + box(x - WALL // 2, 0, x + WALL // 2, PIN_H)
        d.pin("Metal4", "VSS", pin)
        pins["VSS"].append(("Metal4", pin))

    # origin at the lower left corner
    shift = db.Trans(u_edge, 0)
    cell.transform(shift)
    for net in pins:
        pins[net] = [(metal, b.transformed(shift)) for metal, b in pins[net]]
    return cell, pins


def bus_pair(d, i_net, places, y_a, y_b, exit_u, balance=0):
    """Buses of an I net and its Q mirror on Metal3, crossing once at the axis.

    The I net takes row A in the left half and row B in the right half, its Q
    mirror the other way round. At the axis the I net jogs on Metal3 and the Q
    net passes over it on Metal5, the only part of the two that is not mirrored.
    The I net's row runs on past its last trunk by balance, which makes up the
    capacitance of that crossing.
    """
    q_net = swap(i_net)
    extra = [exit_u] if exit_u is not None else []
    i_left = [p[1] for p in places[i_net] if p[0] < 0] + extra
    i_right = [p[1] for p in places[i_net] if p[0] > 0]
    q_left = [p[1] for p in places[q_net] if p[0] < 0]
    q_right = [p[1] for p in places[q_net] if p[0] > 0] + extra
    h = WIRE // 2
    a, b = JOG_NEAR, JOG_FAR

    d.rect("Metal3", box(-max(i_left) - balance - h, y_a - h, -a + h, y_a + h))
    d.rect("Metal3", box(-a - h, y_b - h, -a + h, y_a + h))
    d.rect("Metal3", box(-a - h, y_b - h, max(i_right) + h, y_b + h))

    d.rect("Metal3", box(a - h, y_a - h, max(q_right) + h, y_a + h))
    d.stack("Metal3", "Metal5", a, y_a)
    d.rect("Metal5", box(a - h, y_b - h, a + h, y_a + h))
    d.rect("Metal5", box(-b - h, y_b - h, a + h, y_b + h))
    d.stack("Metal3", "Metal5", -b, y_b)
    d.rect("Metal3", box(-max(q_left) - h, y_b - h, -b + h, y_b + h))


def main():
    layout = kit.new_layout()
    cell, pins = draw(layout)
    os.makedirs("build/layout", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write("build/layout/caps.gds", options)
    bbox = cell.bbox()
    print(f"{CELL}: {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um")
    for net in sorted(pins, key=lambda n: pins[n][0][1].left):
        for metal, b in pins[net]:
            print(f"{net:6s} {metal:7s} {b}")


if __name__ == "__main__":
    main()
