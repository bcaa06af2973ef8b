import math

import numpy as np
import pytest

from isetwin import lockrun


def quadratic(step, f_true=4.0e9, slope=2.0e20):
    return f_true * (1 - slope * step ** 2)


def test_frequency_at_step_on_a_quadratic_law():
    fine, coarse = (1e-12, quadratic(1e-12)), (3e-12, quadratic(3e-12))
    assert lockrun.frequency_at_step(fine, coarse, 2e-12) == pytest.approx(quadratic(2e-12), rel=1e-12)
    assert lockrun.frequency_at_step(fine, coarse, 1e-12) == pytest.approx(fine[1], rel=1e-12)
    assert lockrun.frequency_at_step(fine, coarse, 3e-12) == pytest.approx(coarse[1], rel=1e-12)


def test_frequency_at_step_is_not_linear_in_the_step():
    fine, coarse = (1e-12, 4.0e9), (3e-12, 3.9976e9)
    # 3/8 of the way from the fine to the coarse frequency, not half of it
    assert lockrun.frequency_at_step(fine, coarse, 2e-12) == pytest.approx(4.0e9 - 0.375 * 2.4e6, rel=1e-12)


def test_frequency_at_step_refuses_swapped_steps():
    with pytest.raises(ValueError, match="not fine then coarse"):
        lockrun.frequency_at_step((3e-12, 3.9976e9), (1e-12, 4.0e9), 2e-12)
    with pytest.raises(ValueError, match="not fine then coarse"):
        lockrun.frequency_at_step((2e-12, 4.0e9), (2e-12, 4.0e9), 2e-12)


def test_locked_state_moves_vctrl_against_the_frequency_error():
    codes = {"vctrl": 0.33}
    fast = lockrun.locked_state(codes, 4.001e9, 4.0e9, 3e9)
    slow = lockrun.locked_state(codes, 3.999e9, 4.0e9, 3e9)
    assert fast["vctrl"] == pytest.approx(0.33 - 1e6 / 3e9, abs=1e-12)
    assert slow["vctrl"] == pytest.approx(0.33 + 1e6 / 3e9, abs=1e-12)
    assert fast["zero"] == fast["vctrl"]
    assert fast["error"] == 0.0
    with pytest.raises(ValueError, match="not positive"):
        lockrun.locked_state(codes, 4.0e9, 4.0e9, 0.0)


def lone_pulse(stop, delay=40e-12):
    t = np.arange(0, stop, 1e-12)
    dn = np.where(t >= 1e-9, 0.7, 0.0)
    up = np.zeros_like(t)
    delayed = np.where(t >= 1e-9 + delay, 0.7, 0.0)
    return t, dn, up, delayed


def test_open_pulse_times_its_delayed_copy():
    t, dn, up, delayed = lone_pulse(1.4e-9)
    # the lone part is read point by point, so it is good to the 1 ps grid
    assert lockrun.delay_threshold(t, dn, up, delayed, 0.35, open_end=True) == pytest.approx(40e-12, abs=1.5e-12)
    # a pulse still high at the end is not a pulse unless asked for
    assert math.isnan(lockrun.delay_threshold(t, dn, up, delayed, 0.35))


def test_open_pulse_without_its_copy_gives_no_threshold():
    t, dn, up, _ = lone_pulse(1.4e-9)
    assert math.isnan(lockrun.delay_threshold(t, dn, up, np.zeros_like(t), 0.35, open_end=True))
    # the copy rises only after the trace ends
    t, dn, up, delayed = lone_pulse(1.03e-9)
    assert math.isnan(lockrun.delay_threshold(t, dn, up, delayed, 0.35, open_end=True))


def test_strikes_need_a_coarse_start_run():
    with pytest.raises(ValueError, match="coarse start run"):
        lockrun.run({"vdd": 0.7, "tref_s": 4e-9}, "unused", codes={"band": 13, "vctrl": 0.33, "icp": 11, "kvco": 3e9},
                    step=lockrun.FINE_STEP_S)


def judged(armed_pulse_ps):
    """A synthetic lock run: 1 ps points up to the arm and 3 ps after, a lone DN with its delayed
    copy 40 ps on, and an optional lone UP of armed_pulse_ps in an armed cycle."""
    t_ref, release, vdd = 4e-9, 1e-9, 0.7
    ref = release + t_ref * np.arange(21)
    div = ref[1:] + 0.2e-9 * 0.5 ** np.arange(20) + 2e-12
    tarm = ref[12] + 2e-9
    t = np.concatenate([np.arange(0, tarm, 1e-12), np.arange(tarm, ref[-1] + 0.6 * t_ref, 3e-12)])

    def level(spans):
        return np.where(np.any([(t >= a) & (t < b) for a, b in spans], axis=0), vdd, 0.0)

    dn = level([(5.0e-9, 5.2e-9)])
    up = level([(ref[16] - 30e-12, ref[16] - 30e-12 + armed_pulse_ps * 1e-12)] if armed_pulse_ps else [(0, 0)])
    data = {"v(xl.up)": up, "v(xl.dn)": dn, "v(xl.xpulse.upd)": np.zeros_like(t),
            "v(xl.xpulse.dnd)": level([(5.04e-9, 5.25e-9)])}
    data.update({name: np.zeros_like(t) for name in ("v(upw)", "v(dnw)", "v(ckf)")})
    run = {"data": data, "t": t, "ref": ref, "div": div, "clk": release + 0.25e-9 * np.arange(1, 340)}
    loop = lockrun.model.Loop(icp=28e-6, kvco=3.1e9, n=16, v0=0.33)
    return lockrun.judge(run, t_ref, vdd, tarm, loop)


def test_armed_pulse_under_the_step_reads_as_the_step():
    figures = judged(0)
    assert figures["pulse_threshold_ps"] == pytest.approx(40, abs=1.5)
    assert figures["unmatched_resolution_ps"] == pytest.approx(3, abs=1e-6)
    assert figures["widest_locked_unmatched_ps"] == pytest.approx(3, abs=1e-6)
    assert figures["pulse_margin"] == pytest.approx(figures["pulse_threshold_ps"] / 3, rel=1e-9)
    assert figures["armed_flags"] == 0


def test_armed_pulse_wider_than_the_step_sets_the_margin():
    figures = judged(12)
    assert figures["widest_locked_unmatched_ps"] == pytest.approx(12, abs=3)
    assert figures["pulse_margin"] == pytest.approx(figures["pulse_threshold_ps"] / figures["widest_locked_unmatched_ps"])
    assert figures["pulse_margin"] < judged(0)["pulse_margin"] / 2
