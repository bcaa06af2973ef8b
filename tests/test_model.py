import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.integrate import solve_ivp

from isetwin import measure, model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def nominal(n=14, icp=30e-6, kvco=2.5e9):
    return model.Loop(icp=icp, kvco=kvco, n=n)


# filter and open loop

def test_filter_zero_and_pole():
    loop = nominal()
    assert model.zero_frequency(loop) == pytest.approx(1 / (2 * math.pi * 10e3 * 12e-12))
    assert model.zero_frequency(loop) == pytest.approx(1.326e6, rel=1e-3)
    # C1 in series with C2 seen through R
    assert model.pole_frequency(loop) == pytest.approx(12.3 / (2 * math.pi * 10e3 * 3.6e-12), rel=1e-9)
    assert model.filter_impedance(loop, -1 / (10e3 * 12e-12)) == pytest.approx(0, abs=1e-9)
    assert abs(model.filter_impedance(loop, -1 / loop.tau_pole * (1 + 1e-12))) > 1e12


def test_filter_asymptotes():
    loop = nominal()
    low = 2j * math.pi * 1e3
    high = 2j * math.pi * 10e9
    assert model.filter_impedance(loop, low) == pytest.approx(1 / (low * 12.3e-12), rel=1e-3)
    assert model.filter_impedance(loop, high) == pytest.approx(1 / (high * 0.3e-12), rel=1e-2)


def test_bandwidth_against_hand_formula():
    for n, icp in [(10, 20e-6), (14, 30e-6), (16, 40e-6)]:
        loop = nominal(n=n, icp=icp)
        hand = icp * 10e3 * 2.5e9 / (2 * math.pi * n)
        assert model.hand_bandwidth(loop) == pytest.approx(hand)
        assert model.unity_gain_frequency(loop) == pytest.approx(hand, rel=0.04)
        assert abs(model.open_loop_gain(loop, model.unity_gain_frequency(loop))) == pytest.approx(1, rel=1e-6)


def test_phase_margin_closed_form():
    loop = nominal()
    fc = model.unity_gain_frequency(loop)
    w = 2 * math.pi * fc
    expected = math.atan(w * loop.r * loop.c1) - math.atan(w * loop.tau_pole) - w * loop.t_ref / 2
    assert model.phase_margin(loop) == pytest.approx(math.degrees(expected), abs=1e-6)
    # the sampling delay costs 360 * fc * Tref / 2 degrees
    lost = model.phase_margin(loop, sampling_delay=False) - model.phase_margin(loop)
    assert lost == pytest.approx(180 * fc / 250e6, rel=1e-6)
    assert 5.5 < lost < 6.5


def test_corner_keeps_icp_r():
    loop = nominal()
    slow = model.at_corner(loop, 1.2, 1.2)
    assert slow.r == pytest.approx(12e3)
    assert slow.c2 == pytest.approx(0.36e-12)
    assert slow.icp * slow.r == pytest.approx(loop.icp * loop.r)
    assert model.zero_frequency(slow) == pytest.approx(model.zero_frequency(loop) / 1.44)


def test_budget_holds_at_start_values():
    rows = model.loop_budget(2.5e9)
    assert len(rows) == 12
    assert {(row["n"], row["scale"]) for row in rows} == {(n, s) for n in (10, 12, 14, 16) for s in (0.8, 1.0, 1.2)}
    for row in rows:
        assert 5e6 < row["fc"] < 15e6
        assert row["pm"] >= 59


@pytest.mark.parametrize("fc, margin", [(9.5e6, 55.2), (12e6, 49.4)])
def test_margin_with_c2_05pf(fc, margin):
    # C2 = 0.5 pF at rscale = cscale = 1.2 falls below 55 degrees
    loop = model.at_corner(model.Loop(icp=1e-6, kvco=1e9, n=10, c2=0.5e-12), 1.2, 1.2)
    loop = model.with_bandwidth(loop, fc)
    assert model.unity_gain_frequency(loop) == pytest.approx(fc, rel=1e-6)
    assert model.zero_frequency(loop) == pytest.approx(0.921e6, rel=1e-3)
    assert model.pole_frequency(loop) == pytest.approx(23.03e6, rel=1e-3)
    assert model.phase_margin(loop) == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("scale, fc, margin", [(0.8, 5e6, 60.52), (1.2, 12e6, 59.34), (1.0, 12e6, 62.61)])
def test_margin_with_c2_03pf(scale, fc, margin):
    loop = model.at_corner(model.Loop(icp=1e-6, kvco=1e9, n=10), scale, scale)
    assert model.phase_margin(model.with_bandwidth(loop, fc)) == pytest.approx(margin, abs=0.02)


# icp code

def test_icp_codes_nearest():
    codes = model.icp_codes(2.5e9)
    assert codes == {10: 3, 12: 4, 14: 5, 16: 6}
    for n, code in codes.items():
        def fc(c):
            return model.unity_gain_frequency(model.Loop(icp=5e-6 * (c + 1), kvco=2.5e9, n=n))
        assert abs(fc(code) - 8e6) <= abs(fc(code - 1) - 8e6)
        assert abs(fc(code) - 8e6) <= abs(fc(code + 1) - 8e6)


def test_icp_codes_follow_kvco_both_ways():
    low = model.icp_codes(1.5e9)
    high = model.icp_codes(3.0e9)
    assert all(low[n] > high[n] for n in (10, 12, 14, 16))
    assert model.icp_codes(2.5e9, target=5e6)[14] < 5 < model.icp_codes(2.5e9, target=12e6)[14]


def test_icp_code_range():
    assert model.icp_from_code(0) == pytest.approx(5e-6)
    assert model.icp_from_code(15) == pytest.approx(80e-6)
    with pytest.raises(ValueError):
        model.icp_from_code(16)
    with pytest.raises(ValueError):
        model.icp_codes(0.0)
    with pytest.raises(ValueError):
        model.Loop(icp=30e-6, kvco=-1e9, n=14)


# strikes

def test_ring_strike_phase():
    # 0.3 fC on one node of a pair that swings 0.4 V each on 10 fF: pi/3.6 * 0.3/8 rad
    phi = model.ring_strike_phase(0.3e-15, 0.4, 10e-15)
    assert phi == pytest.approx(math.pi / 3.6 * 0.0375)
    assert phi / (2 * math.pi) / 4e9 == pytest.approx(1.30e-12, rel=1e-2)
    assert model.ring_strike_phase(-0.3e-15, 0.4, 10e-15) == pytest.approx(-phi)
    with pytest.raises(ValueError):
        model.ring_strike_phase(5e-15, 0.4, 10e-15)


def test_ring_strike_phase_on_a_differential_edge():
    # Two nodes ramp in opposite directions across the whole swing in rise seconds, and the next
    # stage switches where they cross. Gmax of this waveform is omega * rise.
    period, rise, swing, cnode, q = 250e-12, 60e-12, 0.3, 10e-15, 0.3e-15
    t = np.linspace(-rise, rise, 400001)
    falling = np.clip(0.5 - t / rise, 0.0, 1.0) * swing
    rising = swing - falling

    def crossing(difference):
        k = np.flatnonzero(np.diff(np.sign(difference)))[0]
        return t[k] - difference[k] * (t[k + 1] - t[k]) / (difference[k + 1] - difference[k])

    # the charge is taken from the falling node just before it crosses
    shift = crossing(falling - rising) - crossing(falling - q / cnode - rising)
    assert shift == pytest.approx(q / cnode / (2 * swing / rise), rel=1e-3)
    phi = 2 * math.pi / period * shift
    gamma = 2 * math.pi / period * rise
    assert model.ring_strike_phase(q, swing, cnode, gamma_max=gamma) == pytest.approx(phi, rel=1e-3)


def test_filter_strike_step():
    assert model.filter_strike_step(0.3e-15, 2.5e9, 0.3e-12) == pytest.approx(2.5e6)
    assert model.filter_strike_step(0.3e-15, 2.5e9, 0.36e-12) == pytest.approx(2.5e6 / 1.2)


# time domain

def test_propagate_against_ode():
    loop = nominal()
    start = model.State(v1=0.41, v2=0.43, theta=0.0)
    for current, dt in [(30e-6, 150e-12), (-30e-6, 2e-9), (0.0, 4e-9)]:
        def rates(t, x):
            v1, v2, _ = x
            flow = (v2 - v1) / loop.r
            return [flow / loop.c1, (current - flow) / loop.c2, loop.frequency(v2)]
        ode = solve_ivp(rates, (0, dt), [start.v1, start.v2, 0.0], rtol=1e-10, atol=1e-14, method="Radau")
        end = model.propagate(loop, start, current, dt)
        assert end.v1 == pytest.approx(ode.y[0, -1], abs=1e-9)
        assert end.v2 == pytest.approx(ode.y[1, -1], abs=1e-9)
        assert end.theta == pytest.approx(ode.y[2, -1], abs=1e-6)


def test_locked_loop_stays_locked():
    response = model.simulate(nominal(), 50)
    assert np.max(np.abs(response.errors)) < 1e-15
    assert response.vctrl == pytest.approx(np.full(50, nominal().v_lock), abs=1e-9)
    assert np.diff(response.times) == pytest.approx(np.full(49, 4e-9))


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_phase_step_settles_with_right_sign(step):
    loop = nominal()
    response = model.phase_step_response(loop, step, 200)
    # A late reference leaves the divider early by the whole step. An early one starts the UP
    # pulse before the divider edge, which then comes a little sooner.
    assert response.errors[0] == pytest.approx(-step, rel=0.01)
    assert np.all(np.sign(response.errors[:8]) == -np.sign(step))
    assert np.all(np.abs(response.errors[1:8]) < abs(step))
    assert abs(response.errors[-1]) < 1e-3 * abs(step)
    assert response.vctrl[-1] == pytest.approx(loop.v_lock, abs=1e-6)


@pytest.mark.parametrize("n, icp, scale", [(14, 30e-6, 1.0), (10, 20e-6, 0.8), (16, 40e-6, 1.2)])
def test_phase_step_against_linear_loop(n, icp, scale):
    # The pump's charge arrives as one pulse at each reference edge, half a cycle ahead of the
    # averaged current of the continuous loop, so the continuous answer is read half a cycle late.
    loop = model.at_corner(nominal(n=n, icp=icp), scale, scale)
    k = loop.icp * loop.kvco / (loop.n * loop.c_total)
    numerator = [k * loop.r * loop.c1, k]
    denominator = [loop.tau_pole, 1, 0, 0]
    fine = np.linspace(0, 160 * loop.t_ref, 16001)
    _, rejection = signal.step((denominator, np.polyadd(denominator, numerator)), T=fine)

    step = 100e-12
    cycles = np.arange(150)
    expected = -step * np.interp((cycles + 0.5) * loop.t_ref, fine, rejection)
    response = model.phase_step_response(loop, step, 150)
    assert np.max(np.abs(response.errors - expected)[1:]) < 0.035 * step


def test_settle_from_phase_error_and_vctrl_offset():
    loop = nominal()
    late = model.settle(loop, 200e-12, 0.0, 300)
    assert 150e-12 < late.errors[0] < 200e-12
    assert late.errors[1] < late.errors[0]
    assert abs(late.errors[-1]) < 1e-12

    # vctrl high: the VCO runs fast and the divider edges come early
    fast = model.settle(loop, 0.0, 0.02, 300)
    assert fast.errors[0] == pytest.approx(0, abs=1e-15)
    assert np.all(fast.errors[1:6] < 0)
    assert abs(fast.errors[-1]) < 1e-12
    slow = model.settle(loop, 0.0, -0.02, 300)
    assert np.all(slow.errors[1:6] > 0)


def test_strike_kicks_move_the_right_way():
    loop = nominal()
    base = model.simulate(loop, 40)
    ahead = model.simulate(loop, 40, ring_kicks=[(10.5 * loop.t_ref, 0.01)])
    # a hundredth of a VCO cycle early at 3.5 GHz
    assert ahead.errors[11] == pytest.approx(-0.01 / 3.5e9, rel=1e-6)
    assert np.all(base.errors == pytest.approx(0, abs=1e-15))

    charge = 0.3e-15
    struck = model.simulate(loop, 40, filter_kicks=[(10.5 * loop.t_ref, charge)])
    assert struck.vctrl[11] > loop.v_lock
    assert struck.errors[11] < 0
    assert abs(struck.errors[-1]) < abs(struck.errors[11:].min())


def test_simulate_refuses_bad_starts():
    with pytest.raises(ValueError):
        model.simulate(nominal(), 0)
    with pytest.raises(ValueError):
        model.settle(nominal(), 0.0, -2.0, 10)
    with pytest.raises(ValueError):
        model.settle(nominal(), 2.5e-9, 0.0, 10)


# behavioural VCO and divider

def test_vcodiv_bench_model(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the behavioural model check"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit's folder"
    pdk = Path(os.environ["PDK_ROOT"]) / "asap7"
    assert (pdk / "models" / "osdi" / "bsimcmg.osdi").is_file(), f"no ASAP7 models under {pdk}"

    deck = (CASES / "vcodiv_check.sp").read_text()
    deck = deck.replace("$PDK", str(pdk)).replace("$ROOT", str(ROOT))
    (tmp_path / "check.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {pdk}/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    run = subprocess.run([ngspice, "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert "error" not in (run.stdout + run.stderr).lower(), run.stdout[-2000:]

    table = measure.read_table(tmp_path / "vcodiv.txt", need=["v(clk)", "v(div)", "v(clkb)"])
    t = table["time"]
    first = t < 14e-9
    second = t > 16e-9
    for window, vctrl in [(first, 0.40), (second, 0.50)]:
        expected = 3e9 + 2e9 * (vctrl - 0.45)
        clk = measure.frequency(t[window], table["v(clk)"][window], 0.35, start=t[window][0] + 1e-9)
        div = measure.frequency(t[window], table["v(div)"][window], 0.35, start=t[window][0] + 1e-9)
        load = measure.frequency(t[window], table["v(clkb)"][window], 0.35, start=t[window][0] + 1e-9)
        assert clk == pytest.approx(expected, rel=1e-4)
        assert div == pytest.approx(expected / 12, rel=1e-3)
        assert load == pytest.approx(expected, rel=1e-4)
