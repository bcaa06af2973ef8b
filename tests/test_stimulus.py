import numpy as np
import pytest

from isetwin.stimulus import peak_current, strike_points, strike_pwl


def test_charge_exact_and_shape():
    times, current = strike_points(5e-15, 2e-9)
    assert np.trapezoid(current, times) == pytest.approx(5e-15, rel=1e-9)
    assert times[0] == 2e-9 and current[0] == 0 and current[-1] == 0
    assert np.all(np.diff(times) > 0)
    # the peak sits 1 ps in and the decay halves in tau ln 2
    peak = int(np.argmax(current))
    assert times[peak] - times[0] == pytest.approx(1e-12)
    half = times[peak] + 15e-12 * np.log(2)
    assert np.interp(half, times, current) == pytest.approx(current[peak] / 2, rel=0.02)


def test_peak_near_charge_over_tau():
    assert peak_current(5e-15) == pytest.approx(5e-15 / 15.5e-12, rel=0.01)
    assert peak_current(0.3e-15) == pytest.approx(0.3 / 5 * peak_current(5e-15), rel=1e-9)


def test_sign_follows_charge():
    _, current = strike_points(-0.3e-15, 0.0)
    assert current.min() < 0 and current.max() == 0
    assert peak_current(-0.3e-15) == pytest.approx(peak_current(0.3e-15))


def test_pwl_text_carries_the_vertices():
    text = strike_pwl(5e-15, 1e-9)
    assert text.startswith("pwl(0 0 1.000000e-09 0.000000e+00 1.001000e-09 ")
    values = [float(x) for x in text[4:-1].split()]
    times, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(current, times) == pytest.approx(5e-15, rel=1e-5)


@pytest.mark.parametrize("bad", [dict(charge=0.0), dict(charge=5e-15, tau=0.0), dict(charge=5e-15, step=-1e-12), dict(charge=5e-15, start=-1e-12)])
def test_bad_shape_fails(bad):
    charge, start = bad.pop("charge"), bad.pop("start", 0.0)
    with pytest.raises(ValueError):
        strike_points(charge, start, **bad)
