# ---------------------------------------------------------------------------
# merge.py  joins the extracted gate fingers of each transistor
# ---------------------------------------------------------------------------
"""Magic extracts every gate finger as a transistor of its own. Fingers in
parallel (same model, length, finger width, gate and bulk, and the same two
channel nets) become one transistor with ng fingers, their widths and junction
areas summed, as in the schematic. Wiring capacitors pass unchanged.

Magic does not extract the isolated p-well of a bootstrap, so its junction
to the n-ring (VDDA) is added as a linear capacitor from the drawn isolbox
(a wells file of net, l and w), with the kit's isolbox model at zero bias,
0.967 fF/um2 inside the ring and 0.436 fF/um along it, taken at 0.75 for the
0.3 to 1.2 V of reverse bias that the well sees.

    python3 layout/merge.py build/extracted/cint1.spice build/layout/cint1.spice [wells]
"""
import re
import sys
from collections import OrderedDict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w",)


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(lines):
    """Lines with their '+' continuations joined."""
    joined = []
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def merge(lines):
    out, groups = [], OrderedDict()
    for line in logical_lines(lines):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 \
                or not words[5].startswith("sg13_"):
            out.append(("line", line))
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = OrderedDict(w.split("=", 1) for w in words[6:])
        ng = int(float(params.pop("ng", "1")))
        finger = value(params["w"]) / ng
        channel = tuple(sorted((drain, source)))
        key = (model, gate, bulk, channel, params["l"], round(finger * 1e9))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source,
                           "params": OrderedDict(params), "ng": 0,
                           "sums": {k: 0.0 for k in SUMMED},
                           "junction": {}}
            out.append(("mos", key))
        group = groups[key]
        group["ng"] += ng
        group["sums"]["w"] += value(params["w"])
        # junctions belong to nets, and the fingers alternate their orientation
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if area in params:
                junction = group["junction"].setdefault(node, [0.0, 0.0])
                junction[0] += value(params[area])
                junction[1] += value(params.get(perimeter, "0"))
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        group = groups[item]
        model, gate, bulk = item[0], item[1], item[2]
        params = group["params"]
        params["w"] = f"{group['sums']['w']:.6g}"
        for node, area, perimeter in ((group["drain"], "ad", "pd"), (group["source"], "as", "ps")):
            if area in params:
                junction = group["junction"].get(node, [0.0, 0.0])
                params[area] = f"{junction[0]:.6g}"
                params[perimeter] = f"{junction[1]:.6g}"
        params["ng"] = str(group["ng"])
        fields = " ".join(f"{k}={v}" for k, v in params.items())
        text.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} {fields}")
    return text


RING = 1.05          # um, isolbox ring width in the kit's model
CJ_AREA = 0.967e-15  # F/um2
CJ_EDGE = 0.436e-15  # F/um
BIAS = 0.75


def wells(path):
    """Capacitor lines for the isolated wells listed in path."""
    lines = []
    with open(path) as handle:
        for number, line in enumerate(handle):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            net, length, width = words[0], float(words[1]), float(words[2])
            area = (length - 2 * RING) * (width - 2 * RING)
            edge = 2 * (length + width) - 8 * RING
            farad = BIAS * (CJ_AREA * area + CJ_EDGE * edge)
            lines.append(f"Cwell{number} {net} VDDA {farad:.4g}")
    return lines


def main(source, target, well_file=None):
    with open(source) as handle:
        lines = handle.readlines()
    merged = merge(lines)
    if well_file:
        added = wells(well_file)
        nets = {word for line in merged for word in line.split()[1:5]}
        missing = [line.split()[1] for line in added if line.split()[1] not in nets]
        if missing:
            raise SystemExit(f"merge: wells of {missing} are not nets of {source}")
        end = max(i for i, line in enumerate(merged) if line.lower().startswith(".ends"))
        merged[end:end] = added
    before = sum(1 for line in logical_lines(lines) if line.split()[:1] and line.split()[0].upper().startswith("X"))
    after = sum(1 for line in merged if line.split()[:1] and line.split()[0].upper().startswith("X"))
    with open(target, "w") as handle:
        handle.write(f"* {target}: written by layout/merge.py from {source}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge: {before} transistors and instances in, {after} out")


if __name__ == "__main__":
    main(*sys.argv[1:4])
