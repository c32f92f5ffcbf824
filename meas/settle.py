# ---------------------------------------------------------------------------
# settle.py  settling time of the integrator outputs
# ---------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

import numpy as np

from .records import read_table, rising_edges
from .spectrum import MeasurementError, run_command

OUTPUTS = ("w1i", "w1q", "w2i", "w2q")


def settling(time, value, start, hold, accuracy):
    """Time from start until value stays within accuracy of its step, the final value read after hold."""
    if time[-1] < start + hold:
        raise MeasurementError(f"the run ends {(start + hold - time[-1]) * 1e9:.1f} ns before the final value")
    initial = np.interp(start, time, value)
    final = np.interp(start + hold, time, value)
    step = final - initial
    window = (time >= start) & (time <= start + hold)
    outside = np.flatnonzero(np.abs(value[window] - final) > accuracy * abs(step))
    settled = time[window][outside[-1]] if outside.size else start
    return settled - start, step


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling of the integrator outputs in the held phase")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--hold", type=float, default=60e-9, help="time after P2 rises at which the final value is read")
    parser.add_argument("--accuracy", type=float, default=1e-3)
    parser.add_argument("--smallest", type=float, default=0.05, help="smallest step judged, in volts")
    parser.add_argument("--supply", type=float, default=os.environ.get("SIGNOFF_VDDD"))
    arguments = parser.parse_args(argv)
    if not arguments.folder or arguments.supply is None:
        parser.error("give the run folder and the digital supply (or run under signoff)")

    names = [f"v({name}{side})" for name in OUTPUTS for side in "pn"]
    table = read_table(Path(arguments.folder) / "settle.dat", ("time", "v(p2)", *names))
    edges = rising_edges(table["time"], table["v(p2)"], float(arguments.supply) / 2)
    if edges.size == 0:
        raise MeasurementError("P2 never rises in the run")

    worst = 0.0
    for name in OUTPUTS:
        differential = table[f"v({name}p)"] - table[f"v({name}n)"]
        time_to_settle, step = settling(table["time"], differential, edges[-1], arguments.hold, arguments.accuracy)
        print(f"step_{name}_mv = {step * 1e3:.2f}")
        if abs(step) < arguments.smallest:
            raise MeasurementError(f"{name} steps by only {step * 1e3:.1f} mV, so the bench does not exercise it")
        print(f"settle_{name}_ns = {time_to_settle * 1e9:.3f}")
        worst = max(worst, time_to_settle)
    print(f"settle_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    run_command(main, "settle")
