# ---------------------------------------------------------------------------
# settle.py  settling time of the integrator outputs
# ---------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

import numpy as np

from .records import falling_edges, read_table, rising_edges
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


def sampled_error(time, output, plate, held_at, opened_at, smallest):
    """Error of the sampled plate when its switch opens against the output's held value, relative to that value."""
    held = np.interp(held_at, time, output)
    if abs(held) < smallest:
        raise MeasurementError(f"the held value is only {held * 1e3:.1f} mV, too small to judge the sampling")
    return (np.interp(opened_at, time, plate) - held) / held, held


def held_phase(time, p2, p1, p1d, level):
    """Rise of the longest P2 phase, the instant its value is read before the next P1D, and the next P1 fall."""
    rises = rising_edges(time, p2, level)
    falls = falling_edges(time, p2, level)
    if rises.size == 0:
        raise MeasurementError("P2 never rises in the run")
    ends = np.array([falls[falls > rise][0] if np.any(falls > rise) else time[-1] for rise in rises])
    longest = int(np.argmax(ends - rises))
    p1d_rises = rising_edges(time, p1d, level)
    p1d_rises = p1d_rises[p1d_rises > ends[longest]]
    p1_falls = falling_edges(time, p1, level)
    p1_falls = p1_falls[p1_falls > p1d_rises[0]] if p1d_rises.size else p1_falls[:0]
    if p1_falls.size == 0:
        raise MeasurementError("the run holds no sampling phase after the held integrating phase")
    return rises[longest], p1d_rises[0] - 2e-9, p1_falls[0]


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

    names = [f"v({prefix}{name}{side})" for prefix in ("", "s") for name in OUTPUTS for side in "pn"]
    table = read_table(Path(arguments.folder) / "settle.dat", ("time", "v(p2)", "v(p1)", "v(p1d)", *names))
    time = table["time"]
    start, held_at, opened_at = held_phase(time, table["v(p2)"], table["v(p1)"], table["v(p1d)"],
                                           float(arguments.supply) / 2)

    worst = 0.0
    worst_sample = 0.0
    for name in OUTPUTS:
        differential = table[f"v({name}p)"] - table[f"v({name}n)"]
        time_to_settle, step = settling(time, differential, start, arguments.hold, arguments.accuracy)
        print(f"step_{name}_mv = {step * 1e3:.2f}")
        if abs(step) < arguments.smallest:
            raise MeasurementError(f"{name} steps by only {step * 1e3:.1f} mV, so the bench does not exercise it")
        print(f"settle_{name}_ns = {time_to_settle * 1e9:.3f}")
        worst = max(worst, time_to_settle)

        plate = table[f"v(s{name}p)"] - table[f"v(s{name}n)"]
        error, held = sampled_error(time, differential, plate, held_at, opened_at, arguments.smallest)
        print(f"held_{name}_mv = {held * 1e3:.2f}")
        print(f"sample_error_{name}_pct = {error * 100:.4f}")
        worst_sample = max(worst_sample, abs(error))
    print(f"settle_ns = {worst * 1e9:.3f}")
    print(f"sample_error_pct = {worst_sample * 100:.4f}")


if __name__ == "__main__":
    run_command(main, "settle")
