# ---------------------------------------------------------------------------
# test_settle_startup.py  tests of the settling and start-up measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas.records import rising_edges
from meas.settle import held_phase, sampled_error, settling
from meas.spectrum import MeasurementError
from meas.startup import last_excursion

TAU = 2e-9


def step_response(step, start=10e-9, end=100e-9):
    time = np.linspace(0, end, 20001)
    value = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / TAU)))
    return time, value


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_exponential_settles_at_tau_ln_1000(step):
    time, value = step_response(step)
    settled, measured = settling(time, value, 10e-9, 60e-9, 1e-3)
    assert settled == pytest.approx(TAU * np.log(1000), rel=2e-3)
    assert measured == pytest.approx(step, rel=1e-9)


def test_twice_the_time_constant_shows():
    time, value = step_response(0.3)
    slow = np.where(time < 10e-9, 0.0, 0.3 * (1 - np.exp(-(time - 10e-9) / (2 * TAU))))
    assert settling(time, slow, 10e-9, 60e-9, 1e-3)[0] == pytest.approx(2 * TAU * np.log(1000), rel=2e-3)


def test_final_value_outside_the_run_fails():
    time, value = step_response(0.3, end=50e-9)
    with pytest.raises(MeasurementError, match="ends"):
        settling(time, value, 10e-9, 60e-9, 1e-3)


def test_rising_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert rising_edges(time, np.array([0.0, 0.0, 1.2, 1.2, 0.0]), 0.6) == pytest.approx([1.5])


def test_last_excursion_in_both_orders():
    time = np.arange(6.0)
    assert last_excursion(time, np.array([0.0, 0.3, 0.6, 0.6, 0.6, 0.6]), 0.6, 0.03) == 1.0
    assert last_excursion(time, np.array([0.6, 0.6, 0.0, 0.6, 0.65, 0.6]), 0.6, 0.03) == 4.0


def test_still_outside_at_the_end_fails():
    with pytest.raises(MeasurementError, match="end of the run"):
        last_excursion(np.arange(4.0), np.array([0.0, 0.6, 0.6, 0.5]), 0.6, 0.03)


@pytest.mark.parametrize("held", [0.2, -0.2])
def test_sampled_error_of_an_exponential_load(held):
    time = np.linspace(0, 40e-9, 40001)
    output = np.full_like(time, held)
    plate = np.where(time < 10e-9, 0.0, held * (1 - np.exp(-(time - 10e-9) / TAU)))
    error, measured = sampled_error(time, output, plate, 5e-9, 20e-9, 0.05)
    assert measured == pytest.approx(held)
    assert error == pytest.approx(-np.exp(-5.0), rel=1e-3)


def test_sampled_error_refuses_a_small_held_value():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasurementError, match="too small"):
        sampled_error(time, np.full_like(time, 0.01), np.zeros_like(time), 5e-9, 20e-9, 0.05)


def phases(time, p2_high, p1_high, p1d_high):
    def level(spans):
        return np.where(np.any([(time > a) & (time < b) for a, b in spans], axis=0), 1.2, 0.0)
    return level(p2_high), level(p1_high), level(p1d_high)


def test_held_phase_picks_the_held_p2_and_the_next_p1_fall():
    time = np.linspace(0, 200e-9, 20001)
    p2, p1, p1d = phases(time, [(5e-9, 20e-9), (40e-9, 150e-9), (190e-9, 199e-9)],
                         [(21e-9, 39e-9), (151e-9, 189e-9)], [(21.5e-9, 39.5e-9), (151.5e-9, 189.5e-9)])
    start, held_at, opened_at = held_phase(time, p2, p1, p1d, 0.6)
    assert start == pytest.approx(40e-9, abs=2e-11)
    assert held_at == pytest.approx(149.5e-9, abs=2e-11)
    assert opened_at == pytest.approx(189e-9, abs=2e-11)


def test_held_phase_needs_a_sampling_phase_after_the_hold():
    time = np.linspace(0, 200e-9, 20001)
    p2, p1, p1d = phases(time, [(5e-9, 20e-9), (40e-9, 199e-9)], [(21e-9, 39e-9)], [(21.5e-9, 39.5e-9)])
    with pytest.raises(MeasurementError, match="no sampling phase"):
        held_phase(time, p2, p1, p1d, 0.6)
