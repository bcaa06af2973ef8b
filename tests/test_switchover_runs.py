import numpy as np
import pytest

from benches import switchover
from waves import VDD, square, timebase

T = 250e-12
LEVEL = VDD / 2
FLIPS = [f"flip{round(phase * 100)}" for phase in switchover.FLIP_PHASES["slow"]]


def clocks(lag, stop=3.2e-9, delay=30e-12):
    t = timebase(stop, 0.25e-12)
    return {"time": t, "v(xip.clk_a)": square(t, T, delay=delay), "v(xip.clk_b)": square(t, T, delay=delay + lag)}


# B's lag behind A

def test_lag_of_b_either_way():
    assert switchover.b_lag(clocks(3.7e-12), LEVEL, 3.0e-9) == pytest.approx(3.7e-12, abs=0.05e-12)
    assert switchover.b_lag(clocks(-3.7e-12), LEVEL, 3.0e-9) == pytest.approx(-3.7e-12, abs=0.05e-12)


def test_lag_across_a_whole_period_is_the_nearest_edge():
    assert switchover.b_lag(clocks(T - 2e-12), LEVEL, 3.0e-9) == pytest.approx(-2e-12, abs=0.05e-12)


def test_lag_pairs_an_edge_whose_partner_is_before_the_span():
    # the span opens between A's edge at 2.030 ns and B's at 2.032 ns
    assert switchover.b_lag(clocks(2e-12), LEVEL, 2.531e-9) == pytest.approx(2e-12, abs=0.05e-12)
    assert switchover.b_lag(clocks(-2e-12), LEVEL, 2.529e-9) == pytest.approx(-2e-12, abs=0.05e-12)


def test_lag_of_a_run_that_stops_between_a_pair():
    # B's edge at 2.528 ns has its partner in A at 2.530 ns, after the run's end
    assert switchover.b_lag(clocks(-2e-12, stop=2.529e-9), LEVEL, 2.529e-9) == pytest.approx(-2e-12, abs=0.05e-12)


def test_lag_reads_only_the_span_before_the_fault():
    data = clocks(2e-12)
    late = data["time"] > 2.0e-9
    data["v(xip.clk_b)"][late] = square(data["time"], T, delay=30e-12 + 9e-12)[late]
    assert switchover.b_lag(data, LEVEL, 2.0e-9) == pytest.approx(2e-12, abs=0.05e-12)
    assert switchover.b_lag(data, LEVEL, 3.2e-9) == pytest.approx(9e-12, abs=0.05e-12)


def test_lag_needs_both_clocks_and_a_near_b():
    data = clocks(0.0)
    data["v(xip.clk_b)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="edges"):
        switchover.b_lag(data, LEVEL, 3.0e-9)
    with pytest.raises(ValueError, match="not beside"):
        switchover.b_lag(clocks(T / 2), LEVEL, 3.0e-9)
    with pytest.raises(ValueError):
        switchover.b_lag(clocks(0.0), LEVEL, 0.2e-9)


# flip times from the ring's phase

def test_flip_times_follow_loop_a():
    data = clocks(0.0, delay=40e-12)
    first = 40e-12 + T * np.ceil((switchover.FAULTS_FROM - 40e-12) / T)
    times = switchover.flip_times(data, LEVEL, phases=(0.0, 0.25, 0.75))
    assert times == pytest.approx([first, first + T / 4, first + 3 * T / 4], abs=0.1e-12)


def test_flip_times_need_loop_a_running():
    data = clocks(0.0)
    data["v(xip.clk_a)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="loop A"):
        switchover.flip_times(data, LEVEL, (0.0,))


# the runs side by side

def test_flags_after_the_clear_are_named():
    t = timebase(2.2e-9, 1e-12)
    data = {"time": t, **{name: np.zeros_like(t) for name in switchover.FLAGS}}
    data["v(ckf_a)"] = np.where(t < switchover.CLEAR_UNTIL - 0.1e-9, VDD, 0.0)
    assert switchover.quiet_after_clear(data, LEVEL) == []
    data["v(dnw_b)"] = np.where(t > 2.0e-9, VDD, 0.0)
    data["v(hold_a)"] = np.where(t > switchover.ARM_AT, VDD, 0.0)
    assert switchover.quiet_after_clear(data, LEVEL) == ["v(hold_a)", "v(dnw_b)"]


def fake_bench(monkeypatch, tmp_path, failing=(), own=0.0, per_mv=-0.06e-12, corner_name="slow", raised=()):
    """Stand in for ngspice: B's lag follows its start shift, each run records its fault and shift."""
    started = {}

    class Codes:
        band, icp, vctrl = 15, 11, 0.305

    corner = type("Corner", (), {"folder": tmp_path, "vdd": VDD, "name": corner_name})()
    monkeypatch.setattr(switchover.wholeip.Corner, "from_environment", staticmethod(lambda: corner))
    monkeypatch.setattr(switchover.wholeip, "pick_codes", lambda corner: (Codes(), 100.0))
    monkeypatch.setattr(switchover, "replace", lambda codes, vctrl: codes)
    monkeypatch.setattr(switchover, "deck", lambda corner, codes, name, fault, t_stop, b_shift=0.0: (fault, t_stop, b_shift))

    def run_started(corner, run, make, vctrl):
        if run in failing:
            raise RuntimeError(f"{run}: no run gets through")
        started[run] = make(vctrl)
        return 10.0 + len(run), vctrl

    monkeypatch.setattr(switchover.wholeip, "run_started", run_started)
    monkeypatch.setattr(switchover, "read_table", lambda path, need: {"run": path.stem})
    monkeypatch.setattr(switchover, "quiet_after_clear", lambda data, level: list(raised) if data["run"] == "probe_behind" else [])
    monkeypatch.setattr(switchover, "strike_times", lambda data: {"peak": 2.2e-9, "null": 2.26e-9})
    monkeypatch.setattr(switchover, "flip_times", lambda data, level, phases: [2.3e-9, 2.36e-9])
    monkeypatch.setattr(switchover, "b_lag", lambda data, level, before: own + per_mv * 1e3 * started[data["run"]][2])
    monkeypatch.setattr(switchover, "run_figures", lambda data, start, stop, vdd: {
        "periods": 3.0 if data["run"] == f"{FLIPS[0]}_behind" else 2.0, "half_min_pct": 47.0, "half_max_pct": 53.0, "period_error_pct": 0.0,
        "switched": 1, "delay_ps": start * 1e12})
    return started


def run_main(capsys):
    switchover.main()
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_every_run_and_its_lag(monkeypatch, tmp_path, capsys):
    started = fake_bench(monkeypatch, tmp_path)
    figures = run_main(capsys)
    flips = [FLIPS[0], f"{FLIPS[0]}_ahead", f"{FLIPS[0]}_behind", FLIPS[1]]
    runs = ["probe_ahead", "probe_behind", *switchover.STRIKES, *flips]
    assert set(started) == set(runs)
    assert figures["flip_periods"] == 3
    assert figures["strike_peak_down_delay_ps"] == pytest.approx(2200)
    assert figures[f"{FLIPS[1]}_delay_ps"] == pytest.approx(2360)
    assert started["probe_ahead"][0] is None and started["probe_behind"][0] is None

    # the probes aim by the nominal slope, the runs take the shift that puts B at the spread
    spread = 1e12 * switchover.SPREAD["slow"]
    assert figures["probe_ahead_b_lag_ps"] == pytest.approx(-spread * 0.06 / 0.053)
    assert figures["shift_ahead_mv"] == pytest.approx(spread / 0.06)
    assert figures["shift_behind_mv"] == pytest.approx(-spread / 0.06)
    assert figures[f"{FLIPS[0]}_ahead_b_lag_ps"] == pytest.approx(-spread)
    assert figures[f"{FLIPS[0]}_behind_b_lag_ps"] == pytest.approx(spread)
    assert figures[f"{FLIPS[1]}_b_lag_ps"] == 0
    assert figures[f"{FLIPS[0]}_b_lag_ps"] == 0
    assert figures["strike_null_up_b_lag_ps"] == 0
    assert figures["cpu_s"] == pytest.approx(sum(10.0 + len(run) for run in runs))
    assert figures["setup_cpu_s"] == 100


def test_a_failing_run_fails_the_bench(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, failing={"strike_null_up"})
    with pytest.raises(RuntimeError, match="strike_null_up"):
        switchover.main()
    started = fake_bench(monkeypatch, tmp_path, failing={"probe_behind"})
    with pytest.raises(RuntimeError, match="probe_behind"):
        switchover.main()
    assert not any(run.startswith(("strike", "flip")) for run in started)


def test_b_off_its_aim_fails(monkeypatch, tmp_path):
    # a probe that moves B the wrong way, then rings that do not start alike
    fake_bench(monkeypatch, tmp_path, per_mv=0.06e-12)
    with pytest.raises(RuntimeError, match="probe_ahead: B lags"):
        switchover.main()
    fake_bench(monkeypatch, tmp_path, own=0.5e-12)
    with pytest.raises(RuntimeError, match="B lags 0.50 ps, aimed at 0.00"):
        switchover.main()


def test_a_corner_with_no_spread_fails(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, corner_name="cold")
    with pytest.raises(SystemExit, match="spread"):
        switchover.main()


def test_a_flag_in_a_clean_run_fails(monkeypatch, tmp_path):
    started = fake_bench(monkeypatch, tmp_path, raised=["v(ckf_b)"])
    with pytest.raises(RuntimeError, match="probe_behind: v.ckf_b. rise"):
        switchover.main()
    assert not any(run.startswith(("strike", "flip")) for run in started)


# fault sources

def test_fault_source_carries_the_charge_on_coarse_vertices():
    line = switchover.fault_source("xip.xa.r1p", "0", 5e-15, 1.9e-9)
    name, node_from, node_to, *_ = line.split()
    assert (name, node_from, node_to) == ("I{name}", "xip.xa.r1p", "0")
    values = np.array(line[line.index("pwl(") + 4:-1].split(), dtype=float)
    times, current = values[0::2], values[1::2]
    assert np.trapezoid(current, times) == pytest.approx(5e-15, rel=1e-6)
    assert times[np.argmax(current > 0)] == pytest.approx(1.901e-9)
    tail = np.diff(times[times > 1.901e-9])
    assert tail[:-1] == pytest.approx(3e-12)
    assert 25 < times.size < 40
