# ---------------------------------------------------------------------------
# test_records.py  tests of table reading and code sampling
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas import mod
from meas.records import complex_code, falling_edges, read_table, sample_bits
from meas.spectrum import MeasurementError

PERIOD = 31.25e-9
SUPPLY = 1.2


def write_run(folder, code_i, code_q, step=0.25e-9, delay=4e-9):
    """A synthetic mod.dat: CLK and thermometer bits that change 1.5 ns after each CLK fall."""
    cycles = len(code_i)
    time = np.arange(0, (cycles + 1) * PERIOD + delay, step)
    phase = ((time - delay) % PERIOD) < PERIOD / 2
    clock = np.where(phase, SUPPLY, 0.0)
    decided = np.floor((time - delay - PERIOD / 2 - 1.5e-9) / PERIOD).astype(int)
    columns = {"time": time, "v(clk)": clock}
    for name, path in (("i", code_i), ("q", code_q)):
        value = np.where(decided >= 0, np.asarray(path)[np.clip(decided, 0, cycles - 1)], 0)
        columns[f"v(y{name}h)"] = SUPPLY * (value > 0)
        columns[f"v(y{name}l)"] = SUPPLY * (value >= 0)
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[n][k]:.6e}" for n in names) for k in range(time.size)]
    (folder / "mod.dat").write_text("\n".join(lines) + "\n")


def test_codes_follow_their_cycles(tmp_path):
    generator = np.random.default_rng(11)
    code_i, code_q = generator.integers(-1, 2, 300), generator.integers(-1, 2, 300)
    write_run(tmp_path, code_i, code_q)
    table = read_table(tmp_path / "mod.dat", ("time", "v(clk)", *mod.BITS))
    code, period = mod.codes(table, 32, 256, SUPPLY)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert np.array_equal(code.real, code_i[32:288])
    assert np.array_equal(code.imag, code_q[32:288])


def test_post_prints_figures(tmp_path, capsys):
    cycles = np.arange(300)
    angle = 2 * np.pi * 8.25e6 * PERIOD * (cycles - 32)
    code_i, code_q = np.round(1.2 * np.cos(angle)).astype(int), np.round(1.2 * np.sin(angle)).astype(int)
    write_run(tmp_path, code_i, code_q)
    mod.main([str(tmp_path), "--supply", "1.2"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["tone_bin"] == "66" and printed["peak_bin"] == "66"
    assert float(printed["sqnr_db"]) > 10
    assert (tmp_path / "codes.txt").is_file()


def test_short_run_fails(tmp_path):
    write_run(tmp_path, np.zeros(100, int), np.zeros(100, int))
    with pytest.raises(MeasurementError, match="fewer than 288"):
        mod.main([str(tmp_path), "--supply", "1.2"])


def test_wrong_clock_period_fails(tmp_path):
    write_run(tmp_path, np.zeros(300, int), np.zeros(300, int))
    with pytest.raises(MeasurementError, match="period"):
        mod.main([str(tmp_path), "--supply", "1.2", "--rate", "40e6"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        read_table(tmp_path / "mod.dat", ("time",))


def test_missing_column_fails(tmp_path):
    (tmp_path / "mod.dat").write_text("time v(clk)\n0 0\n1 1\n")
    with pytest.raises(MeasurementError, match="no column"):
        read_table(tmp_path / "mod.dat", ("time", "v(yih)"))


@pytest.mark.parametrize("body", ["0 0\n1 x\n", "0 0\n1\n", "0 0\n1 nan\n", "0 0\n"])
def test_garbled_table_fails(tmp_path, body):
    (tmp_path / "mod.dat").write_text("time v(clk)\n" + body)
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "mod.dat", ("time", "v(clk)"))


def test_bit_between_levels_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasurementError, match="neither"):
        sample_bits(time, np.array([0.0, 0.6, 1.2]), np.array([1.0]), 1.2)


def test_falling_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert falling_edges(time, np.array([1.2, 1.2, 0.0, 0.0]), 0.6) == pytest.approx([1.5])


def test_thermometer_code():
    high, low = np.array([1, 0, 0]), np.array([1, 1, 0])
    assert list(complex_code(high, low, 1 - high, 1 - low)) == [1 - 1j, 0 + 0j, -1 + 1j]
