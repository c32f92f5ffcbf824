# ---------------------------------------------------------------------------
# decisions.py  comparator decisions against the quantizer's own inputs
# ---------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

import numpy as np

from .records import falling_edges, read_table, rising_edges, sample_bits
from .spectrum import MeasurementError, run_command

# comparator: summing nodes, sampled X plates, W1 and W2 plates (P side, N side), output bit
COMPARATORS = {
    "ih": ("xdut.xquanti.sumhp", "xdut.xquanti.sumhn", "xdut.xquanti.sx", ("xdut.sw1qn", "xdut.sw1qp"), ("xdut.sw2in", "xdut.sw2ip"), "yih"),
    "il": ("xdut.xquanti.sumlp", "xdut.xquanti.sumln", "xdut.xquanti.sx", ("xdut.sw1qn", "xdut.sw1qp"), ("xdut.sw2in", "xdut.sw2ip"), "yil"),
    "qh": ("xdut.xquantq.sumhp", "xdut.xquantq.sumhn", "xdut.xquantq.sx", ("xdut.sw1ip", "xdut.sw1in"), ("xdut.sw2qn", "xdut.sw2qp"), "yqh"),
    "ql": ("xdut.xquantq.sumlp", "xdut.xquantq.sumln", "xdut.xquantq.sx", ("xdut.sw1ip", "xdut.sw1in"), ("xdut.sw2qn", "xdut.sw2qp"), "yql"),
}

# the input is read this long before the comparator clock crosses half supply
LOOK_AHEAD = 20e-12


def columns():
    names = {"time", "v(clk)", "v(xdut.ckc)", "v(xdut.p2)"}
    for positive, negative, sampled, first, second, bit in COMPARATORS.values():
        names |= {f"v({positive})", f"v({negative})", f"v({sampled}p)", f"v({sampled}n)", f"v({bit})"}
        names |= {f"v({node})" for node in first + second}
    return sorted(names)


def firings(time, comparator_clock, clock, supply, period):
    """Comparator firing instants and the instants at which their decisions are read as code."""
    fired = rising_edges(time, comparator_clock, supply / 2)
    falls = falling_edges(time, clock, supply / 2)
    if fired.size < 8:
        raise MeasurementError(f"the comparator clock rises only {fired.size} times")
    places = np.searchsorted(falls, fired) - 1
    if np.any(places < 0):
        raise MeasurementError("the comparator fires before the first CLK fall")
    lag = fired - falls[places]
    if np.any(lag > period / 4):
        raise MeasurementError(f"the comparator fires {lag.max() * 1e9:.2f} ns after its CLK fall")
    read = falls[places] + period / 2
    keep = read < time[-1]
    return fired[keep], read[keep]


def judge(margin, decision, x, first, second):
    """Figures of one comparator from its input margin, its decision and the sampled plates.

    margin is the summing-node difference at firing, decision the bit read after it (0 or 1).
    """
    margin = np.asarray(margin, float)
    decision = np.asarray(decision)
    if margin.size != decision.size or margin.size < 8:
        raise MeasurementError(f"{margin.size} inputs and {decision.size} decisions do not make a judgement")
    matrix = np.column_stack([x, first, second, np.ones_like(margin)])
    if np.linalg.matrix_rank(matrix) < 4:
        raise MeasurementError("the sampled plates do not separate X, W1 and W2")
    solution, *_ = np.linalg.lstsq(matrix, margin, rcond=None)
    if solution[0] == 0:
        raise MeasurementError("the summing node does not follow X")
    residual = margin - matrix @ solution
    against = (margin > 0) != (decision == 1)
    held = against[1:] & (decision[1:] == decision[:-1])
    return {
        "weight_w1": 2 * solution[1] / solution[0],
        "weight_w2": 2 * solution[2] / solution[0],
        "threshold_mv": -1e3 * solution[3],
        "residual_mv": 1e3 * float(np.sqrt(np.mean(residual ** 2))),
        "against_pct": 100 * float(np.mean(against)),
        "worst_against_mv": 1e3 * float(np.abs(margin[against]).max()) if against.any() else 0.0,
        "held_pct": 100 * float(held.sum() / max(against[1:].sum(), 1)),
    }


def common_mode(time, positive, negative, instants, window=0.7e-9, points=15):
    """Mean common mode of a node pair just before the instants, and its lowest mean over the window after."""
    middle = (np.asarray(positive) + np.asarray(negative)) / 2
    before = float(np.mean(np.interp(instants - LOOK_AHEAD, time, middle)))
    lowest = min(float(np.mean(np.interp(instants + offset, time, middle))) for offset in np.linspace(0, window, points))
    return before, lowest


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator decisions against the quantizer's inputs")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--period", type=float, default=31.25e-9)
    parser.add_argument("--lead", type=int, default=32, help="cycles left out at the start")
    parser.add_argument("--supply", type=float, default=os.environ.get("SIGNOFF_VDDD"))
    arguments = parser.parse_args(argv)
    if not arguments.folder or arguments.supply is None:
        parser.error("give the run folder and the digital supply (or run under signoff)")

    supply = float(arguments.supply)
    table = read_table(Path(arguments.folder) / "decide.dat", columns())
    time = table["time"]
    fired, read = firings(time, table["v(xdut.ckc)"], table["v(clk)"], supply, arguments.period)
    fired, read = fired[arguments.lead:], read[arguments.lead:]
    instants = fired - LOOK_AHEAD

    resets = rising_edges(time, table["v(xdut.p2)"], supply / 2)
    following = np.searchsorted(resets, fired)
    if np.any(following >= resets.size):
        raise MeasurementError("a comparator firing has no P2 edge after it")
    print(f"reset_after_ns = {np.median(resets[following] - fired) * 1e9:.3f}")

    def difference(positive, negative):
        return np.interp(instants, time, table[f"v({positive})"] - table[f"v({negative})"])

    pooled = []
    for name, (positive, negative, sampled, first, second, bit) in COMPARATORS.items():
        figures = judge(difference(positive, negative), sample_bits(time, table[f"v({bit})"], read, supply),
                        difference(f"{sampled}p", f"{sampled}n"), difference(*first), difference(*second))
        figures["summing_cm_v"], figures["summing_cm_low_v"] = common_mode(
            time, table[f"v({positive})"], table[f"v({negative})"], fired)
        for figure, value in figures.items():
            print(f"{figure}_{name} = {value:.3f}")
        pooled.append(figures["against_pct"])
    print(f"against_pct = {np.mean(pooled):.3f}")


if __name__ == "__main__":
    run_command(main, "decide")
