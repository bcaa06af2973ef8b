import numpy as np
import pytest

from benches.lock import lock_figures

VDD = 0.7
TREF = 4e-9


def square(t, delays, edge=20e-12):
    """Clock of period TREF whose k-th rising edge is late by delays[k]."""
    v = np.zeros_like(t)
    for k, delay in enumerate(delays):
        start = (k + 1) * TREF + delay
        rise = np.clip((t - start) / edge, 0, 1)
        fall = np.clip((t - start - TREF / 2) / edge, 0, 1)
        v += VDD * (rise - fall)
    return v


def run(errors, t_stop=None):
    cycles = len(errors)
    t = np.arange(0, (cycles + 1.5) * TREF, 1e-12)
    data = {"time": t, "v(ref)": square(t, [0.0] * cycles), "v(div)": square(t, errors)}
    return lock_figures(data, VDD, t_stop if t_stop is not None else t[-1])


def test_settled_loop():
    errors = [200e-12] + [3e-12] * 19
    figures = run(errors)
    assert figures["initial_phase_error_ps"] == pytest.approx(200, abs=0.5)
    assert figures["phase_error_ps"] == pytest.approx(3, abs=0.5)
    assert figures["drift_ps"] == pytest.approx(0, abs=0.5)


def test_sign_and_worst_of_last_ten():
    late = run([0.0] * 10 + [5e-12] * 9 + [-40e-12])
    early = run([0.0] * 10 + [-40e-12] + [5e-12] * 9)
    assert late["phase_error_ps"] == pytest.approx(40, abs=0.5)
    assert early["phase_error_ps"] == pytest.approx(40, abs=0.5)
    assert late["mean_phase_error_ps"] == pytest.approx((9 * 5 - 40) / 10, abs=0.5)


def test_drift_between_groups_of_five():
    figures = run([0.0] * 10 + [10e-12] * 5 + [2e-12] * 5)
    assert figures["drift_ps"] == pytest.approx(8, abs=0.5)
    figures = run([0.0] * 10 + [2e-12] * 5 + [10e-12] * 5)
    assert figures["drift_ps"] == pytest.approx(8, abs=0.5)


def test_run_that_ended_early_fails():
    with pytest.raises(ValueError):
        run([0.0] * 20, t_stop=200e-9)


def test_too_few_edges_fails():
    with pytest.raises(ValueError):
        run([0.0] * 6)
