# ---------------------------------------------------------------------------
# records.py  reading ngspice tables and sampling output codes
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from .spectrum import MeasurementError


def read_table(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if not names:
        raise MeasurementError(f"{path} is empty")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)} (it has {', '.join(names)})")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a value is not a number: {line.strip()[:80]}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a NaN or infinite value")
    return {name: table[:, names.index(name)] for name in columns}


def rising_edges(time, signal, level):
    """Times at which the signal rises through the level, interpolated."""
    above = signal > level
    places = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - signal[places]) / (signal[places + 1] - signal[places])
    return time[places] + fraction * (time[places + 1] - time[places])


def falling_edges(time, clock, level):
    """Times at which the clock falls through the level, interpolated."""
    above = clock > level
    places = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (clock[places] - level) / (clock[places] - clock[places + 1])
    return time[places] + fraction * (time[places + 1] - time[places])


def sample_bits(time, bit, instants, supply):
    """Logic levels of one output at the given instants; a level between 20% and 80% of the supply is refused."""
    values = np.interp(instants, time, bit)
    unsure = (values > 0.2 * supply) & (values < 0.8 * supply)
    if np.any(unsure):
        first = int(np.flatnonzero(unsure)[0])
        raise MeasurementError(f"an output bit reads {values[first]:.3f} V at {instants[first] * 1e9:.2f} ns, neither 0 nor 1")
    return (values > 0.5 * supply).astype(int)


def complex_code(high_i, low_i, high_q, low_q):
    """Thermometer pairs to the 3-level complex code, code = high + low - 1 on each path."""
    return (high_i + low_i - 1) + 1j * (high_q + low_q - 1)
