# ---------------------------------------------------------------------------
# mod.py  in-band SQNR of the modulator transient
# ---------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

import numpy as np

from .records import complex_code, falling_edges, read_table, sample_bits
from .spectrum import SAMPLE_RATE, MeasurementError, inband, run_command

BITS = ("v(yih)", "v(yil)", "v(yqh)", "v(yql)")


def codes(table, lead, record, supply):
    """Complex codes of cycles lead to lead + record - 1, each read half a period after its CLK fall."""
    time = table["time"]
    edges = falling_edges(time, table["v(clk)"], supply / 2)
    if edges.size < lead + record:
        raise MeasurementError(f"the run holds {edges.size} CLK falling edges, fewer than {lead + record}")
    period = float(np.median(np.diff(edges)))
    instants = edges[lead:lead + record] + period / 2
    if instants[-1] > time[-1]:
        raise MeasurementError(f"the last code is read at {instants[-1] * 1e9:.1f} ns, after the run ends")
    bits = [sample_bits(time, table[name], instants, supply) for name in BITS]
    return complex_code(*bits), period


def main(argv=None):
    parser = argparse.ArgumentParser(description="in-band SQNR of a modulator transient")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--lead", type=int, default=32)
    parser.add_argument("--record", type=int, default=256)
    parser.add_argument("--tone", type=float, default=8.25e6)
    parser.add_argument("--rate", type=float, default=SAMPLE_RATE)
    parser.add_argument("--supply", type=float, default=os.environ.get("SIGNOFF_VDDD"))
    arguments = parser.parse_args(argv)
    if not arguments.folder or arguments.supply is None:
        parser.error("give the run folder and the digital supply (or run under signoff)")

    folder = Path(arguments.folder)
    table = read_table(folder / "mod.dat", ("time", "v(clk)", *BITS))
    code, period = codes(table, arguments.lead, arguments.record, float(arguments.supply))
    if abs(period * arguments.rate - 1) > 1e-3:
        raise MeasurementError(f"the CLK period is {period * 1e9:.3f} ns, not that of {arguments.rate / 1e6:g} MHz")
    figures = inband(code, arguments.tone, sample_rate=arguments.rate)
    np.savetxt(folder / "codes.txt", np.column_stack([code.real, code.imag]), fmt="%d", header="code_i code_q")

    print(f"sqnr_db = {figures['ratio_db']:.3f}")
    print(f"signal_dbfs = {figures['signal_dbfs']:.3f}")
    print(f"image_dbc = {figures['image_dbc']:.3f}")
    print(f"tone_bin = {figures['tone_bin']}")
    print(f"peak_bin = {figures['peak_bin']}")


if __name__ == "__main__":
    run_command(main, "mod")
