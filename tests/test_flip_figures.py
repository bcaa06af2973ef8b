import numpy as np
import pytest

from benches import flip
from waves import VDD, square

T = 250e-12
START = 1.0e-9
PHASE = T / 32
T_SEL = 1.6e-9
T_SWITCH = 1.65e-9
DELAY = 180e-12


def run(faulty="a", lag_b=60e-12, moves=True):
    """Output on the faulty loop's clock, then from T_SWITCH on the healthy one's, each 180 ps late.

    B's clock lags A's by lag_b. sel points at the healthy loop from T_SEL on when moves is set.
    """
    t = np.arange(0, 2.6e-9, 0.25e-12)
    clocks = {"a": square(t, T, 0.0), "b": square(t, T, lag_b)}
    late = {"a": square(t, T, DELAY), "b": square(t, T, lag_b + DELAY)}
    healthy = "b" if faulty == "a" else "a"
    out = np.where(t < T_SWITCH if moves else True, late[faulty], late[healthy])
    on_b = faulty == "a"
    sel = np.where((t >= T_SEL) & moves, VDD if on_b else 0.0, 0.0 if on_b else VDD)
    data = {"time": t, "v(clk_out)": out, "v(sel)": sel, "v(pol)": np.zeros_like(t)}
    for loop in "ab":
        data[f"v(clk_{loop})"] = clocks[loop]
        data[f"v(clkb_{loop})"] = VDD - clocks[loop]
    return data


def test_latency_to_the_first_healthy_rising_edge():
    case = flip.Case("a", "up", PHASE, START)
    found = flip.case_figures(run(), case, VDD)
    # B's output edges rise at k T + 240 ps; the first after sel is at 1.74 ns
    assert found["periods"] == pytest.approx((1.74e-9 - case.flip) / T, abs=0.01)
    assert found["phase_ps"] == pytest.approx(case.flip * 1e12 - 810, abs=0.5)
    assert found["delay_ps"] == pytest.approx(180, abs=0.5)
    assert found["switched"] == 1


def test_latency_from_b_to_a():
    case = flip.Case("b", "dn", PHASE, START)
    found = flip.case_figures(run("b"), case, VDD)
    # A's output edges rise at k T + 180 ps; the first after sel falls is at 1.68 ns
    assert found["periods"] == pytest.approx((1.68e-9 - case.flip) / T, abs=0.01)
    assert found["phase_ps"] == pytest.approx(case.flip * 1e12 - 1000, abs=0.5)
    assert found["delay_ps"] == pytest.approx(180, abs=0.5)


def test_no_handover_takes_the_whole_case():
    case = flip.Case("a", "up", PHASE, START)
    found = flip.case_figures(run(moves=False), case, VDD)
    assert found["switched"] == 0
    assert found["periods"] == pytest.approx((case.end - case.flip) / T)


def test_flip_on_the_unselected_loop_fails():
    with pytest.raises(ValueError, match="not selected"):
        flip.case_figures(run("a"), flip.Case("b", "up", PHASE, START), VDD)


def test_short_run_fails():
    data = run()
    keep = data["time"] < 2.0e-9
    with pytest.raises(ValueError, match="ended"):
        flip.case_figures({name: values[keep] for name, values in data.items()},
                          flip.Case("a", "up", PHASE, START), VDD)


def test_worst_case_in_either_order():
    slow = (flip.Case("b", "dn", 50e-12, 2e-9), {"periods": 2.9, "phase_ps": 50.0, "switched": 1})
    fast = (flip.Case("a", "up", 10e-12, 1e-9), {"periods": 2.1, "phase_ps": 10.0, "switched": 1})
    for results in ([slow, fast], [fast, slow]):
        figures = flip.combine(results)
        assert figures["flip_periods"] == 2.9
        assert figures["flip_worst_phase_ps"] == 50.0
        assert (figures["flip_worst_flop_dn"], figures["flip_worst_from_b"]) == (1, 1)
    with pytest.raises(ValueError):
        flip.combine([])


def test_reference_loss_keeps_the_selection():
    t = np.arange(0, 2e-9, 1e-12)
    data = {"time": t, "v(sel)": np.zeros_like(t), "v(freeze)": np.where(t > 1.2e-9, VDD, 0.0),
            "v(hold_a)": np.where(t > 1.2e-9, VDD, 0.0), "v(hold_b)": np.where(t > 1.2e-9, VDD, 0.0),
            "v(dnw_a)": np.where(t > 1.05e-9, VDD, 0.0), "v(dnw_b)": np.where(t > 1.08e-9, VDD, 0.0)}
    found = flip.reference_loss(data, 0.5e-9, 2e-9, VDD)
    assert found["reference_loss_flag_skew_ps"] == pytest.approx(30, abs=1.5)
    assert (found["reference_loss_switched"], found["reference_loss_freeze"], found["reference_loss_holds"]) == (0, 1, 2)
    data["v(sel)"] = np.where(t > 1.3e-9, VDD, 0.0)
    assert flip.reference_loss(data, 0.5e-9, 2e-9, VDD)["reference_loss_switched"] == 1
    data["v(dnw_b)"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="loop b"):
        flip.reference_loss(data, 0.5e-9, 2e-9, VDD)


def test_recorded_period_and_its_vertices():
    t = np.arange(0, 2e-9, 0.1e-12)
    clk = square(t, 247e-12, 30e-12, edge=20e-12)
    phase_t, true, complement, period = flip.one_period(t, clk, VDD - clk, VDD / 2)
    assert period == pytest.approx(247e-12, abs=0.05e-12)
    assert phase_t[0] == 0 and phase_t[-1] == pytest.approx(period)
    index = flip.simplify(phase_t, true)
    rebuilt = np.interp(phase_t, phase_t[index], true[index])
    assert np.max(np.abs(rebuilt - true)) <= flip.SHAPE_ERROR
    # a trapezoid needs its corners and little more
    assert 4 <= index.size <= 8
    with pytest.raises(ValueError):
        flip.one_period(t[:1000], clk[:1000], VDD - clk[:1000], VDD / 2)


def test_plan_sweeps_half_a_period_both_ways():
    cases = flip.plan("up")
    assert len(cases) == 2 * flip.PHASES
    assert sorted({case.phase for case in cases}) == pytest.approx([(k + 0.5) * T / 16 for k in range(8)])
    assert [case.faulty for case in cases[:4]] == ["a", "b", "a", "b"]
    assert all(later.start - earlier.start == pytest.approx(flip.SPACING) for earlier, later in zip(cases, cases[1:]))
