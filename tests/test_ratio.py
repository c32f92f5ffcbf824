# ---------------------------------------------------------------------------
# test_ratio.py  tests of the I-to-Q ratio error
# ---------------------------------------------------------------------------
import pytest

import numpy as np

from meas import ratio
from meas.ratio import (branch_gains, fit_paths, injection_iq_error_pct, injection_weights, iq_errors_pct,
                        worst)
from meas.spectrum import MeasurementError

PERIOD = 31.25e-9
SUPPLY = 1.2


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


def synthetic(gain_error=0.0, injection=0.25, cycles=20, seed=3):
    """Outputs of an ideal pair of integrators, the I path's DAC units off by gain_error.

    T passes through the DAC units with the given weight, so the DAC gain applies to Y + injection T.
    """
    generator = np.random.default_rng(seed)
    inputs = {f"{kind}_{path}": generator.choice(values, cycles).astype(float)
              for kind, values in (("x", [-0.15, 0, 0.15]), ("y", [-1, 0, 1]), ("t", [-1, 1])) for path in "iq"}
    w = {"i": [0.0], "q": [0.0]}
    for n in range(cycles):
        w_i, w_q = w["i"][-1], w["q"][-1]
        feedback_i = 0.6 * (inputs["y_i"][n] + injection * inputs["t_i"][n])
        feedback_q = 0.6 * (inputs["y_q"][n] + injection * inputs["t_q"][n])
        w["i"].append(-w_q + (1 + gain_error) * 0.5 * (inputs["x_i"][n] - feedback_i))
        w["q"].append(w_i + 0.5 * (inputs["x_q"][n] - feedback_q))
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
    gains = {path: branch_gains(fits[path], path, 0.6) for path in "iq"}
    errors = iq_errors_pct(gains["i"], gains["q"])
    assert errors["dac"] == pytest.approx(0.3, abs=1e-6)
    assert errors["input"] == pytest.approx(0.3, abs=1e-6)
    assert errors["injection"] == pytest.approx(0.3, abs=1e-6)
    assert worst(errors)[0] in ("dac", "input", "injection")
    assert abs(errors["cross"]) < 1e-6
    # the DAC error scales T as well, so the weights stay equal
    assert injection_iq_error_pct(injection_weights(gains)) == pytest.approx(0.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Injection weights
# ---------------------------------------------------------------------------

def test_weight_error_known_answer():
    gains = {"i": {"injection": 0.12525, "dac": 0.5}, "q": {"injection": 0.125, "dac": 0.5}}
    weights = injection_weights(gains)
    assert weights == {"i": pytest.approx(0.2505), "q": pytest.approx(0.25)}
    assert injection_iq_error_pct(weights) == pytest.approx(0.2)


def test_weight_error_shows_a_factor_of_two():
    gains = {"i": {"injection": 0.25, "dac": 0.5}, "q": {"injection": 0.125, "dac": 0.5}}
    assert injection_iq_error_pct(injection_weights(gains)) == pytest.approx(100.0)


@pytest.mark.parametrize("injection", [-0.125, 0.0, float("nan")])
def test_weight_with_a_swapped_sign_or_none_fails(injection):
    gains = {"i": {"injection": injection, "dac": 0.5}, "q": {"injection": 0.125, "dac": 0.5}}
    with pytest.raises(MeasurementError):
        injection_weights(gains)


def test_weight_without_dac_gain_fails():
    with pytest.raises(MeasurementError):
        injection_weights({"i": {"injection": 0.125, "dac": 0.0}, "q": {"injection": 0.125, "dac": 0.5}})


def test_weight_error_needs_both_paths():
    with pytest.raises(MeasurementError):
        injection_iq_error_pct({"i": 0.25})


@pytest.mark.parametrize("injection, weight", [(0.25, 0.25), (0.5, 0.5)])
def test_fit_recovers_the_weight(injection, weight):
    fits = fit_paths(synthetic(injection=injection))
    weights = injection_weights({path: branch_gains(fits[path], path, 0.6) for path in "iq"})
    assert weights["i"] == pytest.approx(weight, abs=1e-9)
    assert weights["q"] == pytest.approx(weight, abs=1e-9)


def test_fit_refuses_an_inverted_injection():
    fits = fit_paths(synthetic(injection=-0.25))
    with pytest.raises(MeasurementError, match="wrong sign"):
        injection_weights({path: branch_gains(fits[path], path, 0.6) for path in "iq"})


def test_fit_refuses_a_stimulus_that_does_not_separate_branches():
    samples = synthetic()
    samples["y_i"] = samples["x_i"].copy()
    with pytest.raises(MeasurementError, match="separate"):
        fit_paths(samples)


def test_fit_refuses_a_short_run():
    samples = {key: value[:5] for key, value in synthetic().items()}
    with pytest.raises(MeasurementError):
        fit_paths(samples)


# ---------------------------------------------------------------------------
# Whole post on a written run
# ---------------------------------------------------------------------------

def write_run(folder, samples, ten_from=4, grid=32):
    """A synthetic ratio.dat: P1 falls at each cycle, inputs and bits held around it, W held before it."""
    cycles = len(samples["x_i"])
    step = PERIOD / grid
    time = np.arange(0, (cycles + 1.5) * PERIOD, step)
    fall = PERIOD * (np.arange(cycles + 1) + 0.75)
    # cycle n runs from P1 fall n to P1 fall n + 1; W[n] holds until the middle of its integrating phase
    cycle = np.clip(np.searchsorted(fall, time, side="right") - 1, 0, cycles - 1)
    centred = np.clip(np.searchsorted(fall - PERIOD / 2, time, side="right") - 1, 0, cycles - 1)
    held = np.clip(np.searchsorted(fall + PERIOD / 2, time, side="right"), 0, cycles)
    columns = {"time": time, "v(p1)": SUPPLY * (((time - fall[0]) % PERIOD) >= PERIOD / 2),
               "v(ten)": SUPPLY * (cycle >= ten_from)}
    for path in "iq":
        x = samples[f"x_{path}"][centred]
        y = samples[f"y_{path}"][cycle]
        columns[f"v(x{path}p)"], columns[f"v(x{path}n)"] = 0.6 + x / 2, 0.6 - x / 2
        columns[f"v(d{path}h)"] = SUPPLY * (y > 0)
        columns[f"v(d{path}l)"] = SUPPLY * (y >= 0)
        columns[f"v(t{path})"] = SUPPLY * (samples[f"t_{path}"][cycle] > 0)
        w = samples[f"w_{path}"][held]
        columns[f"v(w1{path}p)"], columns[f"v(w1{path}n)"] = 0.6 + w / 2, 0.6 - w / 2
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[n][k]:.9e}" for n in names) for k in range(time.size)]
    (folder / "ratio.dat").write_text("\n".join(lines) + "\n")


def run_post(folder, *options):
    ratio.main([str(folder), "--supply", "1.2", "--vrefp", "0.9", "--vrefn", "0.3", *options])


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n") if " = " in line)}


def test_post_prints_the_injection_figures(tmp_path, capsys):
    write_run(tmp_path, synthetic(gain_error=0.003, injection=0.25, cycles=24))
    run_post(tmp_path)
    figures = printed_figures(capsys)
    assert figures["injection_weight_i"] == pytest.approx(0.25, abs=1e-4)
    assert figures["injection_weight_q"] == pytest.approx(0.25, abs=1e-4)
    assert figures["inj_iq_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["dac_iq_error_pct"] == pytest.approx(0.3, abs=1e-3)


def test_post_with_ten_low_reads_no_injection(tmp_path, capsys):
    write_run(tmp_path, synthetic(injection=0.0, cycles=24), ten_from=99)
    run_post(tmp_path, "--ten", "0")
    figures = printed_figures(capsys)
    assert abs(figures["injection_weight_i"]) < 1e-4 and abs(figures["injection_weight_q"]) < 1e-4
    assert "inj_iq_error_pct" not in figures


def test_post_refuses_ten_low_in_a_fitted_cycle(tmp_path):
    write_run(tmp_path, synthetic(cycles=24), ten_from=10)
    with pytest.raises(MeasurementError, match="TEN is low"):
        run_post(tmp_path)


def test_post_refuses_a_missing_column(tmp_path):
    write_run(tmp_path, synthetic(cycles=24))
    text = (tmp_path / "ratio.dat").read_text().replace("v(tq)", "v(tx)", 1)
    (tmp_path / "ratio.dat").write_text(text)
    with pytest.raises(MeasurementError, match="no column v\\(tq\\)"):
        run_post(tmp_path)


def test_post_refuses_a_garbled_value(tmp_path):
    write_run(tmp_path, synthetic(cycles=24))
    lines = (tmp_path / "ratio.dat").read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "ratio.dat").write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="not a number"):
        run_post(tmp_path)


def test_post_takes_ten_from_signoff(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEN", "0")
    write_run(tmp_path, synthetic(injection=0.0, cycles=24), ten_from=99)
    run_post(tmp_path)
    assert "inj_iq_error_pct" not in printed_figures(capsys)


def test_post_refuses_ten_high_when_told_low(tmp_path):
    write_run(tmp_path, synthetic(cycles=24))
    with pytest.raises(MeasurementError, match="TEN is high"):
        run_post(tmp_path, "--ten", "0")
