import numpy as np
import pytest

from benches import cycles
from waves import VDD, pulses, square, timebase

TREF = 4e-9
START = 1e-9
EDGES = 11
STOP = START + EDGES * TREF + 0.6e-9
KVCO = 3e9
CHARGE = 10e-15


def loop_waves(t, errors, pump_sign=1, stop_after=None, lost_clock=None):
    """Reference, divided clock, ring clock and filter nodes of one loop."""
    ref_edges = START + TREF * np.arange(EDGES + 1)
    div_edges = ref_edges[1:] + np.asarray(errors)
    if stop_after is not None:
        div_edges = div_edges[:stop_after]

    # sixteen ring edges in each divided cycle, the last 30 ps ahead of its divided edge
    starts = np.concatenate([[div_edges[0] - TREF], div_edges[:-1]])
    clock = np.concatenate([
        np.linspace(begin, end, 17)[1:] - 30e-12 for begin, end in zip(starts, div_edges)
    ] + [div_edges[-1] + 220e-12 + 250e-12 * np.arange(2)])
    if lost_clock is not None:
        clock = np.delete(clock, lost_clock)

    # the pump moves charge of the error's sign into C1 at each compared edge
    zero = np.full_like(t, 0.35)
    for edge, error in zip(ref_edges[1:], errors):
        zero += pump_sign * np.sign(error) * CHARGE / cycles.C1 * (t > edge + 0.1e-9)
    return {
        "ref": pulses(t, ref_edges, TREF / 2),
        "div": pulses(t, div_edges, TREF / 2),
        "clk": pulses(t, clock, 100e-12),
        "vctrl": np.full_like(t, 0.35),
        "zero": zero,
    }


def run_data(errors_a, errors_b=None, stop=STOP, sel_rise=None, current=-5e-3, ripple=0.0, raised=None,
             **options):
    """Both loops and the tile clock on A; raised maps a flag, hold or freeze to the time it rises."""
    t = timebase(stop, 2e-12)
    data = {"time": t}
    for loop, errors in (("a", errors_a), ("b", errors_a if errors_b is None else errors_b)):
        waves = loop_waves(t, errors, **options.get(loop, {}))
        data[f"v(xip.ref_{loop})"] = waves["ref"]
        data[f"v(xip.div_{loop})"] = waves["div"]
        data[f"v(xip.clk_{loop})"] = waves["clk"]
        data[f"v(xip.x{loop}.vctrl)"] = waves["vctrl"]
        data[f"v(xip.x{loop}.xfilter.zero)"] = waves["zero"]
    data["v(xip.xa.vctrl)"] = data["v(xip.xa.vctrl)"] + ripple * np.sin(2 * np.pi * t / TREF)
    data["v(sel)"] = np.zeros_like(t) if sel_rise is None else VDD * (t > sel_rise)
    data["i(vdd)"] = np.full_like(t, current)
    data["v(clk_out)"] = loop_waves(t, errors_a)["clk"]
    for name in cycles.FLAGS + cycles.HOLDS:
        data[name] = np.zeros_like(t)
    for name, time in (raised or {}).items():
        data[name] = VDD * (t > time)
    return data


def decaying(first=20e-12, ratio=0.8):
    return first * ratio ** np.arange(EDGES)


def figures(data, stop=STOP):
    return cycles.figures(data, VDD, 1.0, stop, KVCO)


def test_locked_run():
    errors = decaying()
    result = figures(run_data(errors, ripple=100e-6))
    assert result["count_errors"] == 0
    assert result["wrong_sign"] == 0
    assert result["judged"] == 2 * EDGES
    assert result["switchovers"] == 0
    assert result["div_skew_ps"] == pytest.approx(0, abs=0.05)
    assert result["period_error_pct"] == pytest.approx(100 * (errors[10] - errors[0]) / (10 * TREF), abs=0.005)
    assert result["power_mw"] == pytest.approx(3.5, rel=1e-3)
    assert result["initial_phase_ps"] == pytest.approx(20, abs=0.05)
    assert result["static_phase_signed_ps"] == pytest.approx(1e12 * np.mean(errors[-5:]), abs=0.05)
    assert result["vctrl_ripple_uv"] == pytest.approx(100, rel=0.02)
    assert result["spur_dbc"] == pytest.approx(20 * np.log10(KVCO * 100e-6 / (2 / TREF)), abs=0.2)


def test_early_divided_clock_keeps_its_sign():
    result = figures(run_data(-decaying()))
    assert result["wrong_sign"] == 0
    assert result["static_phase_signed_ps"] < -2
    assert result["initial_phase_ps"] == pytest.approx(-20, abs=0.05)


def test_reversed_pump_sign():
    result = figures(run_data(decaying(), a={"pump_sign": -1}))
    assert result["wrong_sign"] == EDGES
    result = figures(run_data(decaying(), a={"pump_sign": -1}, b={"pump_sign": -1}))
    assert result["wrong_sign"] == 2 * EDGES


def test_lost_ring_edge_is_a_count_error():
    assert figures(run_data(decaying(), a={"lost_clock": 40}))["count_errors"] == 1
    assert figures(run_data(decaying(), b={"lost_clock": 100}))["count_errors"] == 1


def test_select_change_is_counted():
    result = figures(run_data(decaying(), sel_rise=20e-9))
    assert result["switchovers"] == 1
    assert result["sel_moves"] == 1


@pytest.mark.parametrize("time", [2e-9, 0.3e-9])
def test_select_moved_before_the_first_comparison_is_counted(time):
    # on B from 2 ns, or already on B when the start edges end
    result = figures(run_data(decaying(), sel_rise=time))
    assert result["sel_moves"] == 1
    assert result["switchovers"] == 1


def test_select_moved_and_back_before_the_first_comparison_is_counted():
    data = run_data(decaying())
    t = data["time"]
    data["v(sel)"] = VDD * ((t > 2e-9) & (t < 2.5e-9))
    assert figures(data)["sel_moves"] == 2


@pytest.mark.parametrize("name", cycles.FLAGS + cycles.HOLDS)
def test_flag_hold_or_freeze_is_counted(name):
    # raised on the spare or the selected loop, during the cycles or between the clear and them
    for time in (2e-9, 23e-9):
        result = figures(run_data(decaying(), raised={name: time}))
        assert result["switchovers"] == 1
        assert result["sel_moves"] == 0
        assert result["flags" if name in cycles.FLAGS else "holds"] == 1


def test_flag_of_the_start_cleared_is_left_out():
    data = run_data(decaying())
    t = data["time"]
    data["v(ckf_b)"] = VDD * ((t > 0.6e-9) & (t < 1.62e-9))
    assert figures(data)["switchovers"] == 0


def test_every_flag_counts():
    raised = {"v(ckf_b)": 9e-9, "v(upw_b)": 30e-9, "v(freeze)": 40e-9}
    result = figures(run_data(decaying(), sel_rise=35e-9, raised=raised))
    assert (result["flags"], result["holds"], result["sel_moves"], result["switchovers"]) == (2, 1, 1, 4)


@pytest.mark.parametrize("period", [245.7e-12, 254.3e-12])
def test_off_frequency_output_fails(period):
    data = run_data(decaying())
    data["v(clk_out)"] = square(data["time"], period)
    with pytest.raises(ValueError, match="clk_out period"):
        figures(data)


def test_lost_output_edge_fails():
    # one edge of 160 lost is 0.6 % over the ten cycles
    data = run_data(decaying())
    t = data["time"]
    data["v(clk_out)"] = np.where((t > 20.1e-9) & (t < 20.4e-9), 0.0, square(t, 250e-12))
    with pytest.raises(ValueError, match="clk_out period"):
        figures(data)


@pytest.mark.parametrize("skews", [(7e-12, -12e-12), (-12e-12, 7e-12)])
def test_divided_skew_is_the_largest(skews):
    errors = decaying()
    shifted = errors.copy()
    shifted[[2, 8]] += skews
    assert figures(run_data(errors, shifted))["div_skew_ps"] == pytest.approx(12, abs=0.05)
    assert figures(run_data(shifted, errors))["div_skew_ps"] == pytest.approx(12, abs=0.05)



def test_stopped_divider_fails():
    with pytest.raises(ValueError, match="no feedback edge"):
        figures(run_data(decaying(), a={"stop_after": 5}))
    with pytest.raises(ValueError, match="no feedback edge"):
        figures(run_data(decaying(), b={"stop_after": 8}))


def test_loop_without_error_is_not_judged():
    with pytest.raises(ValueError, match="need 5"):
        figures(run_data(np.full(EDGES, 1e-12)))


def test_run_cut_short_fails():
    with pytest.raises(ValueError, match="before its stop"):
        figures(run_data(decaying(), stop=STOP - 2e-9), stop=STOP)


@pytest.mark.parametrize("name", ["i(vdd)", "v(clk_out)", "v(ckf_b)", "v(freeze)"])
def test_missing_column_fails(name):
    data = run_data(decaying())
    del data[name]
    with pytest.raises(ValueError, match="missing"):
        figures(data)


def clocks(t, shift=0.0, drop=False):
    edges = 1e-9 + 250e-12 * np.arange(20) + shift * np.arange(20) / 19
    if drop:
        edges = edges[:-1]
    wave = pulses(t, edges, 125e-12)
    return {"time": t, **{name: wave for name in cycles.STEP_CHECK}}


def test_step_check_edge_shift():
    t = timebase(7e-9, 0.5e-12)
    assert cycles.edge_shift(clocks(t), clocks(t, 2e-12), VDD) == pytest.approx(2e-12, abs=0.05e-12)
    assert cycles.edge_shift(clocks(t, 2e-12), clocks(t), VDD) == pytest.approx(2e-12, abs=0.05e-12)
    with pytest.raises(ValueError):
        cycles.edge_shift(clocks(t), clocks(t, drop=True), VDD)


def test_edges_of_the_powered_up_start_are_left_out():
    # a powered-up start makes a stray rising edge on every clock a few ps in
    data = run_data(decaying())
    start = data["time"] < 20e-12
    for name in ("v(xip.ref_a)", "v(xip.div_a)", "v(xip.ref_b)", "v(xip.div_b)"):
        data[name] = np.where(start, VDD * (data["time"] > 4e-12), data[name])
    result = figures(data)
    assert result["initial_phase_ps"] == pytest.approx(20, abs=0.05)
    assert result["count_errors"] == 0
