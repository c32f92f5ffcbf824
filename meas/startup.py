# ---------------------------------------------------------------------------
# startup.py  start-up time of the OTA output common modes
# ---------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

import numpy as np

from .records import falling_edges, read_table
from .spectrum import MeasurementError, run_command

PAIRS = ("xdut.w1i", "xdut.w1q", "xdut.w2i", "xdut.w2q")


def last_excursion(time, value, target, band):
    """Last time the value lies outside target +- band; refused if it is still outside at the end."""
    outside = np.flatnonzero(np.abs(value - target) > band)
    if outside.size and outside[-1] == value.size - 1:
        raise MeasurementError(f"still {abs(value[-1] - target) * 1e3:.0f} mV from its target at the end of the run")
    return time[outside[-1]] if outside.size else time[0]


def phase_ends(table, supply, early=0.5e-9):
    """Instants just before each phase ends, where the switched-capacitor common mode has settled.

    The output common mode kicks by up to 0.15 V for a nanosecond after each phase edge, so
    it is read where the next stage takes its charge, not in the switching transient.
    """
    ends = [falling_edges(table["time"], table[name], supply / 2) - early for name in ("v(xdut.p1)", "v(xdut.p2)")]
    instants = np.sort(np.concatenate(ends))
    if instants.size < 8:
        raise MeasurementError(f"the run holds {instants.size} phase ends, too few to judge start-up")
    return instants


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up time of the OTA output common modes")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--ramp-end", type=float, default=0.2e-6)
    parser.add_argument("--band", type=float, default=0.03)
    parser.add_argument("--vcm", type=float, default=os.environ.get("SIGNOFF_VCM"))
    parser.add_argument("--supply", type=float, default=os.environ.get("SIGNOFF_VDDD"))
    arguments = parser.parse_args(argv)
    if not arguments.folder or arguments.vcm is None or arguments.supply is None:
        parser.error("give the run folder, vcm and the digital supply (or run under signoff)")

    names = [f"v({pair}{side})" for pair in PAIRS for side in "pn"]
    table = read_table(Path(arguments.folder) / "startup.dat", ("time", "v(xdut.p1)", "v(xdut.p2)", *names))
    instants = phase_ends(table, float(arguments.supply))
    latest = 0.0
    for pair in PAIRS:
        common = np.interp(instants, table["time"], (table[f"v({pair}p)"] + table[f"v({pair}n)"]) / 2)
        try:
            settled = last_excursion(instants, common, float(arguments.vcm), arguments.band)
        except MeasurementError as error:
            raise MeasurementError(f"{pair}: {error}") from None
        print(f"start_{pair.split('.')[-1]}_us = {max(settled - arguments.ramp_end, 0) * 1e6:.4f}")
        latest = max(latest, settled - arguments.ramp_end)
    print(f"start_us = {max(latest, 0) * 1e6:.4f}")


if __name__ == "__main__":
    run_command(main, "startup")
