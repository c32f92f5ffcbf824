# ---------------------------------------------------------------------------
# ratio.py  I-to-Q charge gain error of the integrator branches
# ---------------------------------------------------------------------------
import numpy as np

from .spectrum import MeasurementError, run_command


def iq_errors_pct(gains_i, gains_q):
    """Relative I-to-Q error of each branch, in percent of the Q gain."""
    if set(gains_i) != set(gains_q) or not gains_i:
        raise MeasurementError(f"the I and Q paths name different branches: {sorted(gains_i)} and {sorted(gains_q)}")
    errors = {}
    for branch in gains_i:
        gain_i, gain_q = float(gains_i[branch]), float(gains_q[branch])
        if not (np.isfinite(gain_i) and np.isfinite(gain_q)) or gain_q == 0:
            raise MeasurementError(f"branch {branch} has no usable gain (I {gain_i}, Q {gain_q})")
        errors[branch] = 100 * (gain_i / gain_q - 1)
    return errors


def injection_weights(gains):
    """Injection gain over DAC gain of each path, in LSB per unit of T.

    The logic adds +T/4 to the code, so a weight that is not positive is refused.
    """
    weights = {}
    for path, branches in gains.items():
        injection, dac = float(branches["injection"]), float(branches["dac"])
        if not (np.isfinite(injection) and np.isfinite(dac)) or dac <= 0:
            raise MeasurementError(f"the {path.upper()} path has no usable DAC gain ({dac}) or injection gain ({injection})")
        weights[path] = injection / dac
        if weights[path] <= 0:
            raise MeasurementError(f"the {path.upper()} path's injection weight is {weights[path]:.5f}, "
                                   "so T enters with the wrong sign or not at all")
    return weights


def injection_iq_error_pct(weights):
    """Relative difference of the I and Q injection weights, in percent of the Q weight."""
    if set(weights) != {"i", "q"}:
        raise MeasurementError(f"injection weights of {sorted(weights)}, not of the I and Q paths")
    return 100 * (weights["i"] / weights["q"] - 1)


def worst(errors):
    """Branch and value of the largest error in magnitude."""
    if not errors:
        raise MeasurementError("no branch to judge")
    branch = max(errors, key=lambda name: abs(errors[name]))
    return branch, errors[branch]


def fit_paths(samples):
    """Least-squares fit of W[n+1] = a W[n] + c W_other[n] + bx X[n] + by Y[n] + bt T[n] + k on each path.

    samples holds equal-length arrays: w_i, w_q (outputs after each cycle, so one longer than the
    inputs), x_i, x_q, y_i, y_q, t_i, t_q (inputs of each cycle).
    """
    cycles = len(samples["x_i"])
    if cycles < 8 or len(samples["w_i"]) != cycles + 1:
        raise MeasurementError(f"{cycles} cycles of input and {len(samples['w_i'])} outputs do not make a fit")
    fits = {}
    for path, other in (("i", "q"), ("q", "i")):
        columns = [samples[f"w_{path}"][:-1], samples[f"w_{other}"][:-1], samples[f"x_{path}"],
                   samples[f"y_{path}"], samples[f"t_{path}"], np.ones(cycles)]
        matrix = np.column_stack(columns)
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise MeasurementError(f"the {path.upper()} path's stimulus does not separate the branches")
        solution, *_ = np.linalg.lstsq(matrix, samples[f"w_{path}"][1:], rcond=None)
        residual = samples[f"w_{path}"][1:] - matrix @ solution
        fits[path] = dict(zip(("self", "cross", "input", "dac", "injection", "offset"), solution))
        fits[path]["residual"] = float(np.sqrt(np.mean(residual ** 2)))
    return fits


def branch_gains(fit, path, reference):
    """Gains of each branch as capacitor ratios to Ci, signs taken out (cross is -1 on I and +1 on Q)."""
    return {
        "input": fit["input"],
        "dac": -fit["dac"] / reference,
        "injection": -fit["injection"] / reference,
        "cross": -fit["cross"] if path == "i" else fit["cross"],
        "self": 1 - fit["self"],
    }


def cycle_samples(table, supply, first, cycles, enabled=True):
    """Inputs of cycles first to first + cycles - 1 and outputs after each, from a ratio.dat table.

    Every fitted cycle must have TEN high, or low when enabled is False.
    """
    from .records import falling_edges, sample_bits

    time = table["time"]
    p1_falls = falling_edges(time, table["v(p1)"], supply / 2)
    if p1_falls.size < first + cycles + 1:
        raise MeasurementError(f"the run holds {p1_falls.size} sampling phases, fewer than {first + cycles + 1}")
    period = float(np.median(np.diff(p1_falls)))
    sampled = p1_falls[first:first + cycles]
    middle = sampled + period / 4
    held = p1_falls[first:first + cycles + 1] - 0.5e-9

    def differential(positive, negative, instants):
        return np.interp(instants, time, table[positive] - table[negative])

    samples = {}
    for path in "iq":
        high = sample_bits(time, table[f"v(d{path}h)"], middle, supply)
        low = sample_bits(time, table[f"v(d{path}l)"], middle, supply)
        test = sample_bits(time, table[f"v(t{path})"], middle, supply)
        samples[f"x_{path}"] = differential(f"v(x{path}p)", f"v(x{path}n)", sampled)
        samples[f"y_{path}"] = (high + low - 1).astype(float)
        samples[f"t_{path}"] = (2 * test - 1).astype(float)
        samples[f"w_{path}"] = differential(f"v(w1{path}p)", f"v(w1{path}n)", held)
    ten = sample_bits(time, table["v(ten)"], middle, supply)
    if np.any(ten != int(enabled)):
        raise MeasurementError(f"TEN is {'low' if enabled else 'high'} in a fitted cycle")
    return samples


def main(argv=None):
    import argparse
    import os
    from pathlib import Path

    from .records import read_table

    parser = argparse.ArgumentParser(description="I-to-Q charge gains of the first integrator")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--first", type=int, default=4, help="first cycle with TEN high")
    parser.add_argument("--cycles", type=int, default=20)
    parser.add_argument("--supply", type=float, default=os.environ.get("SIGNOFF_VDDD"))
    parser.add_argument("--vrefp", type=float, default=os.environ.get("SIGNOFF_VREFP"))
    parser.add_argument("--vrefn", type=float, default=os.environ.get("SIGNOFF_VREFN"))
    parser.add_argument("--ten", type=int, choices=(0, 1), default=int(float(os.environ.get("SIGNOFF_TEN", 1))),
                        help="TEN in the fitted cycles; 0 checks that T then moves no charge")
    arguments = parser.parse_args(argv)
    if not arguments.folder or None in (arguments.supply, arguments.vrefp, arguments.vrefn):
        parser.error("give the run folder, the digital supply and the references (or run under signoff)")

    names = ["v(p1)", "v(ten)"] + [f"v({name})" for name in
                                   ("xip", "xin", "xqp", "xqn", "dih", "dil", "dqh", "dql", "ti", "tq", "w1ip", "w1in", "w1qp", "w1qn")]
    table = read_table(Path(arguments.folder) / "ratio.dat", ("time", *names))
    enabled = arguments.ten == 1
    samples = cycle_samples(table, float(arguments.supply), arguments.first, arguments.cycles, enabled)
    fits = fit_paths(samples)
    reference = float(arguments.vrefp) - float(arguments.vrefn)
    gains = {path: branch_gains(fits[path], path, reference) for path in "iq"}

    for path in "iq":
        for branch, gain in gains[path].items():
            print(f"gain_{branch}_{path} = {gain:.6f}")
        print(f"fit_residual_{path}_uv = {fits[path]['residual'] * 1e6:.2f}")
    if enabled:
        weights = injection_weights(gains)
        for path in "iq":
            print(f"injection_weight_{path} = {weights[path]:.5f}")
    else:
        # T's own gain is the figure here and is near zero, so it is kept out of the ratios
        for path in "iq":
            print(f"injection_weight_{path} = {gains[path]['injection'] / gains[path]['dac']:.5f}")
            del gains[path]["injection"]
    errors = iq_errors_pct(gains["i"], gains["q"])
    for branch, error in errors.items():
        print(f"error_{branch}_pct = {error:.5f}")
    branch, error = worst(errors)
    print(f"worst branch: {branch}")
    print(f"iq_error_pct = {abs(error):.5f}")
    print(f"dac_iq_error_pct = {errors['dac']:.5f}")
    if enabled:
        print(f"inj_iq_error_pct = {abs(injection_iq_error_pct(weights)):.5f}")


if __name__ == "__main__":
    run_command(main, "ratio")
