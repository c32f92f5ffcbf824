# ---------------------------------------------------------------------------
# test_ratio.py  tests of the I-to-Q ratio error
# ---------------------------------------------------------------------------
import pytest

import numpy as np

from meas.ratio import branch_gains, fit_paths, iq_errors_pct, worst
from meas.spectrum import MeasurementError


def test_error_sign_and_size():
    errors = iq_errors_pct({"input": 0.503, "cross": 1.0}, {"input": 0.5, "cross": 1.0})
    assert errors["input"] == pytest.approx(0.6)
    assert errors["cross"] == pytest.approx(0.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_both_orders(order):
    values = {"a": 0.05, "b": -0.08}
    branch, value = worst({name: values[name] for name in order})
    assert (branch, value) == ("b", -0.08)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_unequal_positive_values(order):
    values = {"a": 0.02, "b": 0.07}
    assert worst({name: values[name] for name in order}) == ("b", 0.07)


def test_different_branches_fail():
    with pytest.raises(MeasurementError):
        iq_errors_pct({"input": 0.5}, {"cross": 1.0})


@pytest.mark.parametrize("gain", [0.0, float("nan")])
def test_unusable_gain_fails(gain):
    with pytest.raises(MeasurementError):
        iq_errors_pct({"input": 0.5}, {"input": gain})


def test_empty_fails():
    with pytest.raises(MeasurementError):
        worst({})


def synthetic(gain_error=0.0, cycles=20, seed=3):
    """Outputs of an ideal pair of integrators with the I input and DAC branches off by gain_error."""
    generator = np.random.default_rng(seed)
    inputs = {f"{kind}_{path}": generator.choice(values, cycles).astype(float)
              for kind, values in (("x", [-0.15, 0, 0.15]), ("y", [-1, 0, 1]), ("t", [-1, 1])) for path in "iq"}
    w = {"i": [0.0], "q": [0.0]}
    for n in range(cycles):
        w_i, w_q = w["i"][-1], w["q"][-1]
        w["i"].append(-w_q + (1 + gain_error) * 0.5 * (inputs["x_i"][n] - 0.6 * inputs["y_i"][n]) - 0.075 * inputs["t_i"][n])
        w["q"].append(w_i + 0.5 * (inputs["x_q"][n] - 0.6 * inputs["y_q"][n]) - 0.075 * inputs["t_q"][n])
    return inputs | {"w_i": np.array(w["i"]), "w_q": np.array(w["q"])}


def test_fit_recovers_branches():
    fits = fit_paths(synthetic())
    gains = {path: branch_gains(fits[path], path, 0.6) for path in "iq"}
    for path in "iq":
        assert gains[path]["input"] == pytest.approx(0.5, abs=1e-9)
        assert gains[path]["dac"] == pytest.approx(0.5, abs=1e-9)
        assert gains[path]["injection"] == pytest.approx(0.125, abs=1e-9)
        assert gains[path]["cross"] == pytest.approx(1.0, abs=1e-9)
        assert gains[path]["self"] == pytest.approx(1.0, abs=1e-9)


def test_fit_shows_a_gain_error():
    fits = fit_paths(synthetic(gain_error=0.003))
    errors = iq_errors_pct(*(branch_gains(fits[path], path, 0.6) for path in "iq"))
    assert errors["dac"] == pytest.approx(0.3, abs=1e-6)
    assert errors["input"] == pytest.approx(0.3, abs=1e-6)
    assert worst(errors)[0] in ("dac", "input")
    assert abs(errors["cross"]) < 1e-6


def test_fit_refuses_a_stimulus_that_does_not_separate_branches():
    samples = synthetic()
    samples["y_i"] = samples["x_i"].copy()
    with pytest.raises(MeasurementError, match="separate"):
        fit_paths(samples)


def test_fit_refuses_a_short_run():
    samples = {key: value[:5] for key, value in synthetic().items()}
    with pytest.raises(MeasurementError):
        fit_paths(samples)
