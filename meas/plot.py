# ---------------------------------------------------------------------------
# plot.py  spectrum plot of a modulator run
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

import numpy as np

from .spectrum import BAND, SAMPLE_RATE, MeasurementError, inband, run_command, spectrum


def main(argv=None):
    parser = argparse.ArgumentParser(description="spectrum of the codes that meas.mod saved")
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--tone", type=float, default=8.25e6)
    parser.add_argument("--label", default="")
    arguments = parser.parse_args(argv)

    path = Path(arguments.folder) / "codes.txt"
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist; run the mod bench first")
    codes = np.loadtxt(path, ndmin=2)
    record = codes[:, 0] + 1j * codes[:, 1]
    figures = inband(record, arguments.tone)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequencies = np.fft.fftshift(np.fft.fftfreq(record.size, 1 / SAMPLE_RATE)) / 1e6
    level = 20 * np.log10(np.maximum(np.abs(np.fft.fftshift(spectrum(record))), 1e-9))
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.9", label="channel")
    axes.plot(frequencies, level, linewidth=0.8, color="C0")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS, Hann, 256 points)")
    axes.set_ylim(-100, 5)
    axes.set_xlim(-16, 16)
    axes.set_title(f"{arguments.label}  in-band SQNR {figures['ratio_db']:.1f} dB".strip(), fontsize=10)
    axes.grid(linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"sqnr_db = {figures['ratio_db']:.3f}")


if __name__ == "__main__":
    run_command(main, "plot")
