# ---------------------------------------------------------------------------
# test_decisions.py  tests of the comparator decision measurement
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas import decisions
from meas.decisions import common_mode, firings, judge
from meas.spectrum import MeasurementError

PERIOD = 31.25e-9
SUPPLY = 1.2
GAIN = 0.05


def plates(cycles=200, seed=3):
    generator = np.random.default_rng(seed)
    return generator.uniform(-0.3, 0.3, cycles), generator.uniform(-0.2, 0.2, cycles), generator.uniform(-0.1, 0.1, cycles)


def summing(x, first, second, threshold=0.03):
    return GAIN * (2 * x + 7 * first + 8 * second) - threshold


def test_right_decisions_give_weights_and_threshold():
    x, first, second = plates()
    margin = summing(x, first, second)
    figures = judge(margin, (margin > 0).astype(int), x, first, second)
    assert figures["weight_w1"] == pytest.approx(7, abs=1e-9)
    assert figures["weight_w2"] == pytest.approx(8, abs=1e-9)
    assert figures["threshold_mv"] == pytest.approx(30, abs=1e-6)
    assert figures["residual_mv"] < 1e-6
    assert figures["against_pct"] == 0 and figures["worst_against_mv"] == 0


def test_swapped_plates_show_in_the_weights():
    x, first, second = plates()
    margin = summing(x, first, second)
    figures = judge(margin, (margin > 0).astype(int), x, second, first)
    assert figures["weight_w1"] == pytest.approx(8, abs=1e-9)
    assert figures["weight_w2"] == pytest.approx(7, abs=1e-9)


def test_inverted_decisions_are_all_against():
    x, first, second = plates()
    margin = summing(x, first, second)
    assert judge(margin, (margin < 0).astype(int), x, first, second)["against_pct"] == pytest.approx(100)


@pytest.mark.parametrize("order", [(0.005, -0.009), (-0.009, 0.005)])
def test_worst_against_is_the_largest_margin_in_either_order(order):
    x, first, second = plates()
    margin = summing(x, first, second)
    margin[10], margin[20] = order
    decision = (margin > 0).astype(int)
    decision[10], decision[20] = 1 - decision[10], 1 - decision[20]
    figures = judge(margin, decision, x, first, second)
    assert figures["against_pct"] == pytest.approx(100 * 2 / margin.size)
    assert figures["worst_against_mv"] == pytest.approx(9)


def test_held_counts_decisions_that_kept_the_previous_bit():
    generator = np.random.default_rng(5)
    x = 0.3 * (-1.0) ** np.arange(200)
    first, second = generator.uniform(-0.01, 0.01, 200), generator.uniform(-0.01, 0.01, 200)
    margin = summing(x, first, second, threshold=0)
    decision = (margin > 0).astype(int)
    for k in (10, 20, 30, 31):
        decision[k] = 1 - decision[k]
    figures = judge(margin, decision, x, first, second)
    assert figures["against_pct"] == pytest.approx(2)
    assert figures["held_pct"] == pytest.approx(75)


def test_too_few_decisions_fail():
    x, first, second = plates(cycles=5)
    with pytest.raises(MeasurementError, match="do not make a judgement"):
        judge(summing(x, first, second), np.ones(5, int), x, first, second)


def clocks(cycles=40, fire=0.5e-9, delay=4e-9, step=0.05e-9):
    time = np.arange(0, delay + (cycles + 0.5) * PERIOD, step)
    phase = (time - delay) % PERIOD
    clock = np.where((time >= delay) & (phase < PERIOD / 2), SUPPLY, 0.0)
    comparator = np.where((time >= delay) & (phase >= PERIOD / 2 + fire), SUPPLY, 0.0)
    return time, comparator, clock


def test_firings_read_half_a_period_after_the_clock_falls():
    time, comparator, clock = clocks()
    fired, read = firings(time, comparator, clock, SUPPLY, PERIOD)
    falls = 4e-9 + PERIOD / 2 + PERIOD * np.arange(fired.size)
    assert fired == pytest.approx(falls + 0.5e-9, abs=0.06e-9)
    assert read == pytest.approx(falls + PERIOD / 2, abs=0.06e-9)


def test_a_late_comparator_clock_fails():
    time, comparator, clock = clocks(fire=10e-9)
    with pytest.raises(MeasurementError, match="fires"):
        firings(time, comparator, clock, SUPPLY, PERIOD)


def test_missing_column_fails(tmp_path):
    (tmp_path / "decide.dat").write_text("time v(clk)\n0 0\n1e-9 1.2\n")
    with pytest.raises(MeasurementError, match="has no column"):
        decisions.main([str(tmp_path), "--supply", "1.2"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        decisions.main([str(tmp_path), "--supply", "1.2"])


def test_common_mode_before_and_lowest_after_firing():
    time = np.linspace(0, 10e-9, 10001)
    dip = np.where((time > 5e-9) & (time < 5.5e-9), -0.4, 0.0)
    before, lowest = common_mode(time, 1.0 + 0.05 + dip, 1.0 - 0.05 + dip, np.array([5e-9]))
    assert before == pytest.approx(1.0)
    assert lowest == pytest.approx(0.6)
