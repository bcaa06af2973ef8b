import numpy as np
import pytest

from benches import switchover
from waves import VDD, square, timebase

T = 250e-12
FAULT = 2.6e-9
STOP = FAULT + 2.0e-9
DELAY = 40e-12
SKEW = 100e-12


def run_data(switch=None, inverted=False, stop=STOP, period=T):
    """Loop A on the output until switch, then B (or /B) through the same 40 ps path."""
    t = timebase(stop + 0.1e-12, 0.5e-12)
    a = square(t, period, delay=30e-12)
    b = square(t, period, delay=30e-12 + SKEW)
    bn = square(t, period, delay=30e-12 + SKEW + period / 2)
    out_a = square(t, period, delay=30e-12 + DELAY)
    out_b = square(t, period, delay=30e-12 + SKEW + DELAY + (period / 2 if inverted else 0))
    after = np.zeros_like(t, dtype=bool) if switch is None else t >= switch
    return {
        "time": t,
        "v(clk_out)": np.where(after, out_b, out_a),
        "v(xip.clk_a)": a,
        "v(xip.clkb_a)": VDD - a,
        "v(xip.clk_b)": b,
        "v(xip.clkb_b)": bn,
        "v(sel)": VDD * after,
        "v(pol)": VDD * (after & inverted),
    }


def figures(data, stop=STOP):
    return switchover.run_figures(data, FAULT, stop, VDD)


def test_retimed_handover_to_b():
    # output low from A's fall at 3.195 ns to B's rise at 3.42 ns
    result = figures(run_data(switch=3.30e-9))
    assert result["switched"] == 1
    assert result["delay_ps"] == pytest.approx(40, abs=0.5)
    assert result["periods"] == pytest.approx((3.42e-9 - FAULT) / T, abs=0.01)
    assert result["half_min_pct"] == pytest.approx(50, abs=0.5)
    assert result["half_max_pct"] == pytest.approx(90, abs=0.5)


def test_handover_to_inverted_b():
    # output low from 3.195 ns to /B's rise at 3.295 ns
    result = figures(run_data(switch=3.25e-9, inverted=True))
    assert result["periods"] == pytest.approx((3.295e-9 - FAULT) / T, abs=0.01)
    assert result["half_min_pct"] == pytest.approx(40, abs=0.5)
    assert result["half_max_pct"] == pytest.approx(50, abs=0.5)


def test_runt_at_the_handover():
    # A falls at 3.195 ns and B, high since 3.17 ns, takes over at 3.2 ns
    result = figures(run_data(switch=3.2e-9))
    assert result["half_min_pct"] == pytest.approx(2, abs=0.5)
    assert result["periods"] == pytest.approx((3.42e-9 - FAULT) / T, abs=0.01)


def test_no_handover_fails_the_row():
    result = figures(run_data())
    assert result["switched"] == 0
    assert result["periods"] == pytest.approx((STOP - FAULT) / T, abs=0.01)
    assert result["periods"] > 3


def test_run_cut_short_fails():
    with pytest.raises(ValueError, match="before its stop"):
        figures(run_data(switch=3.3e-9, stop=STOP - 0.5e-9), stop=STOP)


def test_stop_too_soon_after_the_fault():
    with pytest.raises(ValueError, match="under 6 periods"):
        figures(run_data(switch=3.3e-9, stop=FAULT + 1.4e-9), stop=FAULT + 1.4e-9)


def test_shortest_run_reads_the_handover():
    stop = FAULT + switchover.AFTER
    assert switchover.AFTER == pytest.approx(1.5e-9)
    result = figures(run_data(switch=3.30e-9, stop=stop), stop=stop)
    assert result["periods"] == pytest.approx((3.42e-9 - FAULT) / T, abs=0.01)
    assert result["half_max_pct"] == pytest.approx(90, abs=0.5)


def test_missing_column_fails():
    data = run_data(switch=3.3e-9)
    del data["v(pol)"]
    with pytest.raises(ValueError, match="missing"):
        figures(data)


def test_dead_output_fails():
    data = run_data(switch=3.3e-9)
    data["v(clk_out)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        figures(data)


# stopped or off-frequency output

def test_output_stopped_after_the_handover_fails():
    # B's output held low from 3.9 ns to the stop at 4.6 ns
    data = run_data(switch=3.3e-9)
    data["v(clk_out)"] = np.where(data["time"] > 3.9e-9, 0.0, data["v(clk_out)"])
    with pytest.raises(ValueError, match="never settles"):
        figures(data)


def test_output_stopped_without_a_handover_fails():
    data = run_data()
    data["v(clk_out)"] = np.where(data["time"] > 4.2e-9, 0.0, data["v(clk_out)"])
    with pytest.raises(ValueError, match="output stopped"):
        figures(data)


def test_last_edge_within_half_a_period_of_the_stop():
    # B's output falls at 4.545 ns and then misses its rise at 4.67 ns, too close to the stop to
    # be matched, so only the open span judges it: 120 ps passes and 130 ps fails
    def stopped(stop):
        data = run_data(switch=3.3e-9, stop=stop)
        data["v(clk_out)"] = np.where(data["time"] > 4.6e-9, 0.0, data["v(clk_out)"])
        return figures(data, stop=stop)

    assert stopped(4.665e-9)["half_max_pct"] == pytest.approx(90, abs=0.5)
    with pytest.raises(ValueError, match="output stopped"):
        stopped(4.675e-9)


@pytest.mark.parametrize("period", [245.7e-12, 254.3e-12])
def test_off_frequency_clock_fails(period):
    with pytest.raises(ValueError, match="period .* off 250.00 ps"):
        figures(run_data(switch=3.3e-9, period=period))


@pytest.mark.parametrize("period", [249.6e-12, 250.4e-12])
def test_period_within_tolerance_passes(period):
    result = figures(run_data(switch=3.3e-9, period=period))
    assert result["period_error_pct"] == pytest.approx(100 * (period / T - 1), abs=0.01)


def run(periods, low, high):
    return {"periods": periods, "half_min_pct": low, "half_max_pct": high, "switched": 1, "delay_ps": 40,
            "period_error_pct": 0.0}


def test_worst_strike_in_either_order():
    flip = run(2.5, 48, 80)
    first = {"flip": flip, "strike_peak_down": run(2.9, 45, 95), "strike_null_up": run(2.2, 41, 60)}
    second = {"flip": flip, "strike_peak_down": run(2.2, 41, 60), "strike_null_up": run(2.9, 45, 95)}
    for results in (first, second):
        figures = switchover.combine(results)
        assert figures["strike_periods"] == 2.9
        assert figures["strike_half_min_pct"] == 41
        assert figures["strike_half_max_pct"] == 95
        assert figures["flip_periods"] == 2.5
        assert figures["flip_half_min_pct"] == 48


def test_worst_flip_in_either_order():
    strike = run(2.5, 48, 80)
    first = {"strike_peak_down": strike, "flip0": run(2.9, 45, 95), "flip125": run(2.2, 41, 60)}
    second = {"strike_peak_down": strike, "flip0": run(2.2, 41, 60), "flip125": run(2.9, 45, 95)}
    for results in (first, second):
        figures = switchover.combine(results)
        assert figures["flip_periods"] == 2.9
        assert figures["flip_half_min_pct"] == 41
        assert figures["flip_half_max_pct"] == 95
        assert figures["flip0_periods"] == results["flip0"]["periods"]


def test_combine_needs_every_kind_of_run():
    with pytest.raises(ValueError):
        switchover.combine({"flip": run(2.5, 48, 80)})
    with pytest.raises(ValueError):
        switchover.combine({"strike_peak_up": run(2.5, 48, 80)})


def test_strike_times_from_the_ring_node():
    peak = switchover.FAULTS_FROM + 0.1e-9
    t = timebase(FAULT, 0.5e-12)
    phase = 2 * np.pi * (t - peak) / T
    data = {"time": t, "v(xip.xa.r1p)": 0.5 + 0.1 * np.sin(phase), "v(xip.xa.r1n)": 0.5 - 0.1 * np.sin(phase)}
    times = switchover.strike_times(data)
    assert times["peak"] == pytest.approx(peak, abs=0.1e-12)
    assert times["null"] == pytest.approx(peak + T / 4, abs=0.1e-12)
    data["v(xip.xa.r1p)"] = data["v(xip.xa.r1n)"]
    with pytest.raises(ValueError):
        switchover.strike_times(data)
