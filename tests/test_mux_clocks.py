import numpy as np
import pytest

from benches import muxclocks

PERIOD = 250e-12
START = 0.3e-9


def ring(t, late=0.0):
    phase = 2 * np.pi * (t - late) / PERIOD
    p = 0.46 + 0.12 * np.sin(phase) + 0.004 * np.sin(3 * phase + 0.3) + 0.002 * np.cos(2 * phase)
    n = 0.46 - 0.12 * np.sin(phase) - 0.004 * np.sin(3 * phase + 0.3) + 0.001 * np.cos(2 * phase)
    return p, n


@pytest.fixture(scope="module")
def wave():
    t = np.arange(0, 2.0e-9, 1e-12)
    p, n = ring(t)
    return muxclocks.ring_wave(t, p, n, START)


def test_period_and_shape(wave):
    assert wave["period"] == pytest.approx(PERIOD, rel=1e-5)
    t = np.arange(0, 1e-9, 0.7e-12)
    p, n = ring(t)
    assert np.max(np.abs(muxclocks.ring_value(wave, "p", t) - p)) < 1e-4
    assert np.max(np.abs(muxclocks.ring_value(wave, "n", t) - n)) < 1e-4


def test_offset_makes_the_ring_late(wave):
    t = np.arange(0, 1e-9, 1e-12)
    p, _ = ring(t, late=37e-12)
    assert np.max(np.abs(muxclocks.ring_value(wave, "p", t, 37e-12) - p)) < 1e-4
    early, _ = ring(t, late=-37e-12)
    assert np.max(np.abs(muxclocks.ring_value(wave, "p", t, 37e-12) - early)) > 0.1


def evaluate(text, t):
    """Value of an ngspice expression of time, for the pwl and trigonometric terms used here."""
    def pwl(x, *pairs):
        return np.interp(x, pairs[0::2], pairs[1::2])

    return eval(text.replace("\n+", ""), {"cos": np.cos, "sin": np.sin, "pwl": pwl, "time": t})


def test_expression_matches_ring_value(wave):
    t = np.arange(0, 1e-9, 1e-12)
    offset = muxclocks.offset_expression([(0.0, 5e-12), (1e-9, 15e-12)])
    value = evaluate(muxclocks.expression(wave, "n", offset), t)
    assert np.max(np.abs(value - muxclocks.ring_value(wave, "n", t, 5e-12 + 10e-12 * t / 1e-9))) < 1e-5


def test_offset_held_beyond_its_points():
    text = muxclocks.offset_expression([(1e-9, 2e-12), (2e-9, 4e-12)])
    assert evaluate(text, np.array([0.0, 1.5e-9, 3e-9])) == pytest.approx([2e-12, 3e-12, 4e-12])
    assert muxclocks.offset_expression([(0.0, 7e-12)]) == "7.000000e-12"


def test_offsets_out_of_order_fail():
    with pytest.raises(ValueError, match="rise in time"):
        muxclocks.offset_expression([(2e-9, 0.0), (1e-9, 1e-12)])
    with pytest.raises(ValueError, match="no offset"):
        muxclocks.offset_expression([])


def test_short_record_fails():
    t = np.arange(0, 0.9e-9, 1e-12)
    p, n = ring(t)
    with pytest.raises(ValueError, match="ring periods"):
        muxclocks.ring_wave(t, p, n, START)


def test_loop_lines_name_the_loop(wave):
    lines = "\n".join(muxclocks.loop_lines("b", wave, [(0.0, 0.0)]))
    assert "Xd2s_b rp_b rn_b clk_b clkb_b vdd 0 d2s" in lines
    assert "Xtspc_b clk_b rst_b" in lines


def test_bias_sets_the_band_bits():
    lines = muxclocks.bias_lines(0.347, 13)
    bands = {line.split()[0]: line.split()[1] for line in lines if line.startswith("Rb")}
    assert bands == {"Rb0": "vdd", "Rb1": "0", "Rb2": "vdd", "Rb3": "vdd"}
    assert "Vctrl vctrls 0 0.347" in lines


def test_each_loop_has_its_own_clock_detector(wave):
    lines = "\n".join(muxclocks.loop_lines("b", wave, [(0.0, 0.0)]))
    detector = [line for line in lines.splitlines() if line.endswith(" clkdet")]
    assert len(detector) == 1
    assert detector[0].split()[1:4] == ["clk_b", "rp_b", "rn_b"]
