# ---------------------------------------------------------------------------
# ota.py  folded-cascode OTA of cint1, mirrored halves
# ---------------------------------------------------------------------------
import itertools
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import box, db  # noqa: E402

# ---------------------------------------------------------------------------
# Nets and wire widths
# ---------------------------------------------------------------------------
# The half cell holds the P side. Nets of both sides meet on the centre line,
# where the mirrored copies of their tracks abut.
SHARED = {"VDDA", "VSS", "VBP", "VBPC", "VBNC", "VBN", "VCM",
          "P1", "P1B", "P2", "P2B", "TAIL", "CMFB"}

TRACK = {"VDDA": 1200, "VSS": 1200, "TAIL": 1000, "FOLDP": 800, "FOLDN": 800,
         "TOPP": 800, "TOPN": 800, "OUTP": 600, "OUTN": 600}
STUB = {"VDDA": 800, "VSS": 800, "TAIL": 600, "FOLDP": 600, "FOLDN": 600,
        "TOPP": 600, "TOPN": 600, "OUTP": 400, "OUTN": 400}
STUB_PITCH = {"VDDA": 4500, "VSS": 4000, "TAIL": 3000, "FOLDP": 2500,
              "FOLDN": 2500, "TOPP": 3000, "TOPN": 3000}
TRUNKS = {"VDDA": 2, "VSS": 2}
# the fold trunks stay beside the input pair to keep its crossing tracks short
TRUNK_X = {"FOLDP": 12000, "FOLDN": 12000}

SPACE = 250
# Metal3 of the two sides of one signal is kept this far apart where it can be
PARTNER = {"FOLDP": "FOLDN", "OUTP": "OUTN", "TOPP": "TOPN", "GNP": "GNN",
           "GPP": "GPN", "INP": "INN"}
PARTNER.update({v: k for k, v in PARTNER.items()})
PARTNER_SPACE = 1500
MARGIN = 500
# extra space on each side of a track, for a light CMFB node
ISOLATE = {"CMFB": 350}

# Start of the two tracks of a crossing, from the centre line
CROSS_NEAR = 1000
CROSS_FAR = 2600

# Channels from top to bottom, each listing its tracks from bottom to top
CHANNELS = {
    "T":   ["INN", "INP"],
    "C12": ["GPN", "GPP", "VBP", "VDDA", "TAIL", "FOLDN", "FOLDP"],
    "C23": ["VBNC", "NBSP", "VBP", "VDDA", "TOPN", "TOPP", "OUTN", "OUTP"],
    "C34": ["FOLDN", "VSS", "FOLDP", "OUTN", "GNN", "GNP", "OUTP",
            "NBDP", "NBYP", "PBDP", "PBYP"],
    "C45": ["PBSP", "VBPC", "PBDP", "PBYP", "NBDP", "NBYP", "GPP", "TOPP",
            "FOLDN", "FOLDP", "VDDA", "VBN", "VSS"],
    "C56": ["CMFB", "SCP", "SOP", "OUTP", "VCM", "VBN", "VDDA", "VSS"],
    "B":   ["VDDA", "VSS", "VBP", "VBNC", "VBPC", "VBN", "VCM",
            "P1", "P1B", "P2", "P2B"],
}
ORDER = ["T", "R1", "C12", "R2", "C23", "R3", "C34", "R4", "C45", "R5", "C56", "R6", "B"]

# Nets of the N side that reach into the half, each crossing to the mirrored
# half in one channel beside the P-side track it pairs with
CROSSINGS = [("T", "INN", "INP"), ("C12", "GPN", "GPP"), ("C12", "FOLDN", "FOLDP"),
             ("C23", "TOPN", "TOPP"), ("C23", "OUTN", "OUTP"), ("C34", "GNN", "GNP")]
NEAR = {(channel, near) for channel, near, _ in CROSSINGS}
TRACK_START = {}
for channel, near, far in CROSSINGS:
    TRACK_START[(channel, near)] = CROSS_NEAR
    TRACK_START[(channel, far)] = CROSS_FAR

# Edge pins: net, edge, preferred x of the centre, width
EDGE_PINS = [
    ("INP", "top", 5550, 600),
    ("OUTP", "top", 12500, 600),
    ("VDDA", "bottom", 4000, 2400),
    ("VSS", "bottom", 8000, 2400),
    ("VBP", "bottom", 11000, 600),
    ("VBPC", "bottom", 12500, 600),
    ("VBNC", "bottom", 14000, 600),
    ("VBN", "bottom", 15500, 600),
    ("VCM", "bottom", 17000, 600),
    ("P1", "bottom", 19250, 600),
    ("P1B", "bottom", 20100, 600),
    ("P2", "bottom", 21500, 600),
    ("P2B", "bottom", 23100, 600),
]


# ---------------------------------------------------------------------------
# Row contents
# ---------------------------------------------------------------------------
def mos(name, kind, w, l, ng, d, g, s, gate="top"):
    return {"type": "mos", "name": name, "kind": kind, "w": w, "l": l, "ng": ng,
            "strips": [(list(range(0, ng + 1, 2)), s), (list(range(1, ng + 1, 2)), d)],
            "gates": [(list(range(ng)), g, 0)], "gate": gate}


def switch(name, kind, w, d, g, s):
    item = mos(name, kind, w, 0.13, 1, d, g, s, gate="bottom")
    item["outside"] = True
    return item


def pair_half():
    # Strips 0, 4, 8, 12 drain the XMINP fingers and 2, 6, 10 the XMINN
    # fingers. Both devices then share one centroid within the half.
    item = mos("XMINPN", "pmos", 96, 0.2, 12, None, None, "TAIL")
    item["strips"] = [([0, 4, 8, 12], "FOLDN"), ([1, 3, 5, 7, 9, 11], "TAIL"),
                      ([2, 6, 10], "FOLDP")]
    item["shielded"] = True
    item["gates"] = [([0, 3, 4, 7, 8, 11], "INP", 0), ([1, 2, 5, 6, 9, 10], "INN", 1)]
    # one Metal1 pad per gate keeps each input's Metal1 off the other's poly
    item["pads"] = True
    return item


def split(name, kind, finger, l, ng, own, foreign, g, s, own_fingers, gate="top"):
    """One PCell holding fingers of both devices of a pair on a common source.

    The drain strips are dealt to the two drains so that both sets of
    fingers have the same centroid, or as near as the finger count allows,
    and then with as few neighbours of one drain as possible.
    """
    if ng % 2 == 0:
        sources = list(range(0, ng + 1, 2))
        drains = {k: [k - 1, k] for k in range(1, ng, 2)}
    else:
        sources = list(range(1, ng + 1, 2))
        drains = {k: ([k - 1, k] if k else [0]) for k in range(0, ng, 2)}
    best = None
    keys = sorted(drains)
    for size in range(1, len(keys)):
        for subset in itertools.combinations(keys, size):
            mine = [x for k in subset for x in drains[k]]
            if len(mine) != own_fingers:
                continue
            theirs = [x for k in keys if k not in subset for x in drains[k]]
            skew = round(abs(sum(mine) / len(mine) - sum(theirs) / len(theirs)), 6)
            runs = sum((k in subset) == (j in subset) for k, j in zip(keys, keys[1:]))
            if best is None or (skew, runs) < best[0]:
                best = ((skew, runs), subset)
    subset = best[1]
    item = mos(name, kind, finger * ng, l, ng, None, g, s, gate=gate)
    item["strips"] = [(sorted(subset), own), (sources, s),
                      ([k for k in keys if k not in subset], foreign)]
    item["shielded"] = True
    return item


def units(name, kind, finger, l, ng, own, foreign, pattern="ABBA"):
    """Separate PCells of one pair in an ABBA row, own nets on A."""
    items = []
    for k, letter in enumerate(pattern):
        d, g, s = own if letter == "A" else foreign
        items.append(mos(f"{name}{k}", kind, finger * ng, l, ng, d, g, s))
    return items


def tap(kind, net, height):
    return {"type": "tap", "kind": kind, "net": net, "height": height}


def gap(width):
    return {"type": "gap", "width": width}


def well(net, centre=False):
    return {"type": "well", "net": net, "centre": centre}


def end_well():
    return {"type": "end_well"}


def cap(name, top, bottom):
    return {"type": "cap", "name": name, "top": top, "bottom": bottom}


ROWS = {
    "R1": [
        well("TAIL", centre=True),
        pair_half(),
        tap("ntap1", "TAIL", 8000),
        end_well(),
        gap(3000),
        well("VDDA"),
        tap("ntap1", "VDDA", 8000),
        mos("XMTAIL", "pmos", 280, 0.5, 28, "TAIL", "VBP", "VDDA", gate="bottom"),
        tap("ntap1", "VDDA", 8000),
        end_well(),
    ],
    "R2": [
        well("VDDA", centre=True),
        tap("ntap1", "VDDA", 6000),
        *units("XMPC", "pmos", 6, 0.2, 4, ("OUTP", "GPP", "TOPP"), ("OUTN", "GPN", "TOPN")),
        tap("ntap1", "VDDA", 8000),
        split("XMPS", "pmos", 10, 0.5, 32, "TOPP", "TOPN", "VBP", "VDDA", 16),
        tap("ntap1", "VDDA", 8000),
        end_well(),
    ],
    "R3": [
        well("VDDA", centre=True),
        tap("ntap1", "VDDA", 8000),
        mos("XMPBDP", "pmos", 24, 0.5, 2, "PBDP", "PBDP", "VDDA", gate="bottom"),
        mos("XMPBMP", "pmos", 24, 0.5, 2, "PBYP", "PBDP", "VDDA", gate="bottom"),
        mos("XMNBTP", "pmos", 80, 0.5, 8, "NBSP", "VBP", "VDDA"),
        mos("XMNBIP", "pmos", 40, 0.5, 4, "GNP", "VBP", "VDDA"),
        tap("ntap1", "VDDA", 8000),
        end_well(),
        gap(3000),
        well("NBSP"),
        mos("XMNBRP", "pmos", 32, 0.5, 4, "NBDP", "VBNC", "NBSP"),
        mos("XMNBSP", "pmos", 32, 0.5, 4, "NBYP", "FOLDP", "NBSP", gate="bottom"),
        tap("ntap1", "NBSP", 6000),
        end_well(),
        gap(3000),
        well("GNP"),
        mos("XMNBFP", "pmos", 60, 0.5, 6, "VSS", "NBYP", "GNP", gate="bottom"),
        tap("ntap1", "GNP", 8000),
        end_well(),
    ],
    "R4": [
        *units("XMNC", "nmos", 2, 0.3, 4, ("OUTP", "GNP", "FOLDP"), ("OUTN", "GNN", "FOLDN")),
        tap("ptap1", "VSS", 2500),
        split("XMSK", "nmos", 2.5, 0.5, 23, "FOLDP", "FOLDN", "VBN", "VSS", 12, gate="bottom"),
        tap("ptap1", "VSS", 2500),
    ],
    "R5": [
        tap("ptap1", "VSS", 2500),
        # CMFB pair right above its capacitors, to keep the CMFB node short
        {**split("XMSC", "nmos", 2.5, 0.5, 8, "FOLDP", "FOLDN", "CMFB", "VSS", 4, gate="bottom"),
         "pads": True},
        tap("ptap1", "VSS", 2500),
        mos("XMPBTP", "nmos", 5, 0.5, 2, "PBSP", "VBN", "VSS"),
        mos("XMPBRP", "nmos", 12, 1, 2, "PBDP", "VBPC", "PBSP"),
        mos("XMPBSP", "nmos", 12, 1, 2, "PBYP", "TOPP", "PBSP"),
        mos("XMPBFP", "nmos", 24, 1, 6, "VDDA", "PBYP", "GPP"),
        tap("ptap1", "VSS", 2500),
        mos("XMPBIP", "nmos", 15, 0.5, 6, "GPP", "VBN", "VSS"),
        mos("XMNBDP", "nmos", 12, 0.5, 2, "NBDP", "NBDP", "VSS"),
        mos("XMNBMP", "nmos", 12, 0.5, 2, "NBYP", "NBDP", "VSS"),
        tap("ptap1", "VSS", 2500),
    ],
    "R6": [
        tap("ptap1", "VSS", 2500),
        cap("XCCP", "OUTP", "CMFB"),
        switch("XMTCP", "nmos", 0.5, "CMFB", "P1", "SCP"),
        gap(1500),
        well("VDDA"),
        switch("XMTCPB", "pmos", 0.5, "CMFB", "P1B", "SCP"),
        switch("XMRCPB", "pmos", 0.5, "VBN", "P2B", "SCP"),
        switch("XMTOPP", "pmos", 0.3, "OUTP", "P1B", "SOP"),
        switch("XMROPP", "pmos", 0.5, "VCM", "P2B", "SOP"),
        tap("ntap1", "VDDA", 1000),
        end_well(),
        gap(1500),
        switch("XMRCP", "nmos", 0.5, "VBN", "P2", "SCP"),
        switch("XMTOPN", "nmos", 0.5, "OUTP", "P1", "SOP"),
        switch("XMROPN", "nmos", 0.5, "VCM", "P2", "SOP"),
        cap("XCSP", "SOP", "SCP"),
        tap("ptap1", "VSS", 2500),
    ],
}
ROW_START = {"R1": 1200, "R2": 3300, "R3": 4700, "R4": 3300, "R5": 600, "R6": 600}
GAP = 1400
# gate contact rows of the input pair pulled apart for less INP to INN coupling
LEVEL_PITCH = 1500


# ---------------------------------------------------------------------------
# Metal3 routing
# ---------------------------------------------------------------------------
class Router:
    """Metal3 verticals between bars and Metal2 channel tracks."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.taken = []

    def free(self, b, net, extra=()):
        for other, owner in list(self.taken) + list(extra):
            if owner == "stack " + net:
                continue
            if (b.left < other.right + SPACE and other.left < b.right + SPACE
                    and b.bottom < other.top + SPACE and other.bottom < b.top + SPACE):
                return False
        return True

    def take(self, b, net):
        self.taken.append((b, net))

    def column(self, net, x_lo, x_hi, y1, y2, width, prefer, extra=()):
        """Centre x of a free vertical between x_lo and x_hi, nearest prefer."""
        if net in PARTNER:
            partner = [(b.enlarged(PARTNER_SPACE - SPACE, 0), "partner") for b, owner in self.taken
                       if owner == PARTNER[net]]
            try:
                return self.search(net, x_lo, x_hi, y1, y2, width, prefer, list(extra) + partner)
            except RuntimeError:
                pass
        return self.search(net, x_lo, x_hi, y1, y2, width, prefer, extra)

    def search(self, net, x_lo, x_hi, y1, y2, width, prefer, extra):
        h = width // 2
        prefer = min(max(prefer, x_lo + h), x_hi - h)
        step = 50
        for k in range(0, 4000):
            for sign in (1, -1):
                x = prefer + sign * k * step
                x -= x % 5
                if x - h < x_lo or x + h > x_hi:
                    continue
                b = box(x - h, y1, x + h, y2)
                if self.free(b, net, extra):
                    return x
        span = box(x_lo, y1, x_hi, y2).enlarged(SPACE, SPACE)
        owners = sorted({(owner, str(b)) for b, owner in self.taken if b.overlaps(span)})
        raise RuntimeError(f"no column for {net} in {x_lo}..{x_hi} at {y1}..{y2}: {owners}")

    def vertical(self, net, x, y1, y2, width):
        h = width // 2
        b = box(x - h, y1, x + h, y2)
        self.take(b, net)
        self.drawing.rect("Metal3", b)
        return b


# ---------------------------------------------------------------------------
# Half cell
# ---------------------------------------------------------------------------
class Half:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("ota_half")
        self.d = kit.Drawing(layout, self.cell)
        self.router = Router(self.d)
        self.bars = []
        self.landings = {}
        self.row_right = 0

    # -----------------------------------------------------------------------
    # Vertical plan
    # -----------------------------------------------------------------------
    def row_extent(self, items):
        below, above = 300, 300
        for item in items:
            if item["type"] == "mos":
                h = int(round(item["w"] / item["ng"] * 1000))
                levels = max(level for _, _, level in item["gates"])
                if item.get("outside"):
                    above = max(above, h + 1700)
                    below = max(below, 900)
                elif item["gate"] == "top":
                    above = max(above, h + 900 + LEVEL_PITCH * levels)
                else:
                    below = max(below, 900)
                    above = max(above, h + 300)
            elif item["type"] == "tap":
                above = max(above, item["height"] + 300)
            elif item["type"] == "cap":
                below = max(below, 900)
                above = max(above, 4400)
        return below, above

    def plan(self):
        y = 0
        self.channel_y = {}
        self.row_base = {}
        for name in reversed(ORDER):
            if name in CHANNELS:
                y0 = y + (1200 if name == "B" else 0) + MARGIN
                ys = {}
                for net in CHANNELS[name]:
                    w = TRACK.get(net, 400)
                    y0 += ISOLATE.get(net, 0)
                    ys[net] = y0 + w // 2
                    y0 += w + 300 + ISOLATE.get(net, 0)
                    if (name, net) in NEAR:
                        y0 += 700
                self.channel_y[name] = ys
                y = y0 + MARGIN - 300
            else:
                below, above = self.row_extent(ROWS[name])
                self.row_base[name] = y + below
                y += below + above
        self.top = y + 1200

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------
    def bar(self, net, b, stacked=False, direction=0):
        self.bars.append((net, b, stacked, direction))

    def place_mos(self, item, x, base):
        d = self.d
        m = kit.Mos(d, item["kind"], item["w"], item["l"], item["ng"], x, base)
        h = m.active.height()
        top = item["gate"] == "top"
        for indices, net, level in item["gates"]:
            if item.get("pads"):
                pads = m.gate_pads(indices, level=level, top=top, pitch=LEVEL_PITCH, joined=False)
                for pad in pads:
                    d.cuts("Via1", pad)
                m2 = box(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
                self.bar(net, d.rect("Metal2", m2), direction=1 if top else -1)
                continue
            m1 = m.gate_pads(indices, level=level, top=top,
                             span=(m.active.left, m.active.right), pitch=LEVEL_PITCH)
            d.cuts("Via1", m1)
            self.bar(net, d.rect("Metal2", m1), direction=1 if top else -1)
        sides = item["strips"]
        if item.get("outside"):
            for k, (indices, net) in enumerate(sides):
                y = m.active.top + 500 + 650 * k
                self.bar(net, m.strap(indices, y, height=400, min_length=700, outside=True),
                         direction=1)
        else:
            # bars whose tracks lie higher are placed higher, unless the
            # source bar must run between two drain bars as a shield
            centre = base + h // 2
            if not item.get("shielded"):
                sides = sorted(sides, key=lambda side: self.channel_y[self.channel_of(side[1], centre)][side[1]])
            n = len(sides)
            pitch = h // (n + 1)
            height = max(300, min(1000, pitch - 400))
            height -= height % 10
            for k, (indices, net) in enumerate(sides):
                y = m.active.bottom + pitch * (k + 1)
                y -= y % 5
                self.bar(net, m.strap(indices, y, height=height))
        return m.active

    def place_tap(self, item, x, base):
        d = self.d
        cell = self.layout.create_cell(item["kind"], "SG13_dev",
                                       {"w": "1u", "l": f"{item['height'] / 1000}u"})
        d.place(cell, x, base)
        ym = base + item["height"] // 2
        ym -= ym % 5
        pad = box(x + 80, ym - 250, x + 920, ym + 250)
        d.rect("Metal1", pad)
        d.cuts("Via1", pad)
        self.bar(item["net"], d.rect("Metal2", pad))
        return box(x, base, x + 1000, base + item["height"])

    def place_cap(self, item, x, base):
        d = self.d
        cell = self.cap_cell()
        ox = x + 1600
        d.place(cell, ox, base)
        # bottom plate: Metal5 pad joined to the plate's left side
        bottom = box(ox - 1600, base + 1250, ox - 600, base + 2250)
        self.stack(bottom, "Metal5")
        # top plate: TopMetal1 bridge to a stack 0.75 um beyond the plate
        stack = box(ox + 4850, base + 930, ox + 6490, base + 2570)
        self.stack(stack, "TopMetal1")
        d.rect("TopMetal1", box(ox + 490, base + 930, ox + 6490, base + 2570))
        for b, net in ((bottom, item["bottom"]), (stack, item["top"])):
            self.bar(net, b, stacked=True)
            self.router.take(b, "stack " + net)
        return box(ox - 1600, base - 600, ox + 6490, base + 4100)

    def stack(self, b, top):
        """Via stack from Metal2 up; cut arrays stay within 2 x 2 (V2.b1)."""
        d = self.d
        metals = kit.METALS[1:kit.METALS.index(top) + 1]
        for metal in metals:
            d.rect(metal, b)
        c = b.center()
        inner = box(c.x - 450, c.y - 450, c.x + 450, c.y + 450)
        for cut in kit.CUTS[1:len(metals)]:
            d.cuts(cut, b if cut == "TopVia1" else inner)

    def cap_cell(self):
        if not hasattr(self, "_cap"):
            self._cap = self.layout.create_cell("cmim", "SG13_dev", {"w": "3.5u", "l": "3.5u"})
        return self._cap

    def place_rows(self):
        for row, items in ROWS.items():
            x = ROW_START[row]
            base = self.row_base[row]
            wells = []
            for item in items:
                kind = item["type"]
                if kind == "gap":
                    x += item["width"] - GAP
                    continue
                if kind == "well":
                    wells.append((item, []))
                    continue
                if kind == "end_well":
                    spec, actives = wells.pop()
                    self.draw_well(spec, actives)
                    continue
                if kind == "mos":
                    active = self.place_mos(item, x, base)
                elif kind == "tap":
                    active = self.place_tap(item, x, base)
                else:
                    active = self.place_cap(item, x, base)
                if wells:
                    wells[-1][1].append(active)
                x = active.right + GAP
            self.row_right = max(self.row_right, x)

    def draw_well(self, spec, actives):
        b = actives[0]
        for a in actives[1:]:
            b = b + a
        b = b.enlarged(400, 400)
        if spec["centre"]:
            b = box(0, b.bottom, b.right, b.top)
        self.d.rect("NWell", b)

    # -----------------------------------------------------------------------
    # Routing
    # -----------------------------------------------------------------------
    def channel_of(self, net, y, direction=0):
        best = None
        for name, ys in self.channel_y.items():
            if net in ys and (ys[net] - y) * direction >= 0:
                dist = abs(ys[net] - y)
                if best is None or dist < best[0]:
                    best = (dist, name)
        if best is None and direction:
            return self.channel_of(net, y)
        if best is None:
            raise RuntimeError(f"net {net} has no channel")
        return best[1]

    def land(self, net, channel, x, width):
        self.landings.setdefault((channel, net), []).append((x, width))

    def reserve(self):
        r = self.router
        # Metal3 stays off the centre line, where it would meet its mirror image
        r.take(box(-1000, 0, 150, self.top), "centre")
        for channel, near, far in CROSSINGS:
            ys = self.channel_y[channel]
            h = max(TRACK.get(near, 400), TRACK.get(far, 400)) // 2
            lo = min(ys[near], ys[far]) - h
            hi = max(ys[near], ys[far]) + h
            r.take(box(0, lo, CROSS_FAR + 300, hi), "crossing")

    def route_edge_pins(self):
        r = self.router
        self.pins = {}
        for net, edge, prefer, width in EDGE_PINS:
            channel = self.channel_of(net, self.top if edge == "top" else 0)
            yt = self.channel_y[channel][net]
            track_width = TRACK.get(net, 400)
            if edge == "top":
                y1, y2 = yt - track_width // 2, self.top
            else:
                y1, y2 = 0, yt + track_width // 2
            x = r.column(net, 400, self.row_right, y1, y2, width, prefer)
            r.vertical(net, x, y1, y2, width)
            self.land(net, channel, x, width)
            h = width // 2
            edge_box = box(x - h, y2 - 1000, x + h, y2) if edge == "top" else box(x - h, 0, x + h, 1000)
            self.pins.setdefault(net, []).append(edge_box)

    def route_bars(self, narrow):
        r = self.router
        def slack(entry):
            net, b = entry[0], entry[1]
            return b.width() - min(STUB.get(net, 300), max(300, b.width() // 4))

        order = [entry for entry in sorted(self.bars, key=slack) if (slack(entry) < 4000) == narrow]
        for net, b, stacked, direction in order:
            yb = b.center().y
            channel = self.channel_of(net, yb, direction)
            yt = self.channel_y[channel][net]
            track_width = TRACK.get(net, 400)
            stub_width = min(STUB.get(net, 300), max(300, b.width() // 4))
            stub_width -= stub_width % 10
            if yt > yb:
                y1, y2 = b.bottom, yt + track_width // 2
            else:
                y1, y2 = yt - track_width // 2, b.top
            count = 1
            if net in STUB_PITCH:
                count = max(1, b.width() // STUB_PITCH[net])
            for k in range(count):
                prefer = b.left + b.width() * (2 * k + 1) // (2 * count)
                x = r.column(net, b.left, b.right, y1, y2, stub_width, prefer)
                r.vertical(net, x, y1, y2, stub_width)
                if not stacked:
                    self.d.cuts("Via2", box(x - stub_width // 2, b.bottom, x + stub_width // 2, b.top))
                self.land(net, channel, x, stub_width)

    def route_trunks(self):
        r = self.router
        nets = {}
        for channel, names in CHANNELS.items():
            for net in names:
                nets.setdefault(net, []).append(channel)
        for net, channels in nets.items():
            channels = sorted(channels, key=lambda c: self.channel_y[c][net])
            for lower, upper in zip(channels, channels[1:]):
                ya = self.channel_y[lower][net]
                yb = self.channel_y[upper][net]
                track_width = TRACK.get(net, 400)
                stub_width = STUB.get(net, 300)
                lo, hi = ya - track_width // 2, yb + track_width // 2
                # keep trunks in the gaps between devices where one exists
                devices = [(box(b.left, lo, b.right, hi), "bar") for owner, b, *_ in self.bars
                           if owner != net and lo - 4000 < b.center().y < hi + 4000]
                xs = [b.center().x for owner, b, *_ in self.bars if owner == net]
                prefer = TRUNK_X.get(net, sum(xs) // len(xs) if xs else 5000)
                for k in range(TRUNKS.get(net, 1)):
                    x = None
                    for right, extra in ((self.row_right, devices), (self.row_right, ()),
                                         (self.row_right + 15000, ())):
                        try:
                            x = r.column(net, 400, right, lo, hi, stub_width, prefer + k * 12000, extra)
                            break
                        except RuntimeError:
                            continue
                    if x is None:
                        raise RuntimeError(f"no trunk for {net}")
                    r.vertical(net, x, ya - track_width // 2, yb + track_width // 2, stub_width)
                    self.land(net, lower, x, stub_width)
                    self.land(net, upper, x, stub_width)

    def draw_tracks(self):
        for (channel, net), landings in self.landings.items():
            y = self.channel_y[channel][net]
            track_width = TRACK.get(net, 400)
            x1 = min(x - w // 2 for x, w in landings)
            x2 = max(x + w // 2 for x, w in landings)
            if (channel, net) in TRACK_START:
                x1 = min(x1, TRACK_START[(channel, net)] - track_width // 2)
            if net in SHARED:
                x1 = 0
            self.d.rect("Metal2", box(x1, y - track_width // 2, x2, y + track_width // 2))
            for x, w in landings:
                self.d.cuts("Via2", box(x - w // 2, y - track_width // 2, x + w // 2, y + track_width // 2))

    def build(self):
        self.plan()
        self.place_rows()
        self.reserve()
        self.route_bars(narrow=True)
        self.route_trunks()
        self.route_bars(narrow=False)
        self.route_edge_pins()
        self.draw_tracks()
        return self


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
def crossing(d, ys, near, far, width):
    """Join the far-side tracks of the two halves across the centre line.

    The right half's near track meets the left half's far track in Metal3,
    and the left half's near track meets the right half's far track in
    Metal2, so the two paths cross without touching.
    """
    y1, y2 = ys[near], ys[far]
    h = width // 2
    d.rect("Metal3", box(CROSS_NEAR + 300, y1 - h, -CROSS_FAR - 300, y1 + h))
    d.rect("Metal3", box(-CROSS_FAR - 300, y1 - h, -CROSS_FAR + 300, y2 + h))
    d.cuts("Via2", box(CROSS_NEAR - 300, y1 - h, CROSS_NEAR + 300, y1 + h))
    d.cuts("Via2", box(-CROSS_FAR - 300, y2 - h, -CROSS_FAR + 300, y2 + h))
    d.rect("Metal2", box(-CROSS_NEAR - h, y1 - h, -CROSS_NEAR + h, y2 + h))
    d.rect("Metal2", box(-CROSS_NEAR - h, y2 - h, CROSS_FAR, y2 + h))


def draw(layout):
    half = Half(layout).build()
    cell = layout.create_cell("ota")
    d = kit.Drawing(layout, cell)
    cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
    cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans(db.Trans.M90, 0, 0)))

    for channel, near, far in CROSSINGS:
        crossing(d, half.channel_y[channel], near, far, TRACK.get(far, 400))

    mirror = {"INP": "INN", "OUTP": "OUTN"}
    pins = {}
    for net, boxes in half.pins.items():
        for b in boxes:
            flipped = box(-b.right, b.bottom, -b.left, b.top)
            if net in mirror:
                pins.setdefault(net, []).append(("Metal3", b))
                pins.setdefault(mirror[net], []).append(("Metal3", flipped))
            else:
                pins.setdefault(net, []).extend([("Metal3", b), ("Metal3", flipped)])
    for net, entries in pins.items():
        for metal, b in entries:
            c = b.center()
            d.label(metal, net, c.x, c.y)
    return cell, pins


if __name__ == "__main__":
    layout = kit.new_layout()
    cell, pins = draw(layout)
    os.makedirs("build/layout", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write("build/layout/ota.gds", options)
    b = cell.bbox()
    print(f"ota {b.width() / 1000:.2f} x {b.height() / 1000:.2f} um, box {b}")
    for net, entries in sorted(pins.items()):
        print(net, [str(e[1]) for e in entries])
