import numpy as np
import pytest

from isetwin import lockrun, model
from isetwin.measure import read_table

TREF = 4e-9
RELEASE = 1e-9


def edges(errors):
    """Release edge, then reference edges each with its divided edge errors[k] later."""
    ref = RELEASE + TREF * np.arange(len(errors) + 1)
    return ref, ref[1:] + np.asarray(errors)


def figures(errors, stop=None):
    ref, div = edges(errors)
    stop = stop if stop is not None else ref[-1] + 0.6 * TREF
    times, found = lockrun.paired_errors(ref, div, TREF, stop)
    return lockrun.lock_figures(times, found)


def test_settled_loop():
    result = figures([200e-12] + [3e-12] * 19)
    assert result["initial_phase_error_ps"] == pytest.approx(200, abs=1e-6)
    assert result["phase_error_ps"] == pytest.approx(3, abs=1e-6)
    assert result["drift_ps"] == pytest.approx(0, abs=1e-6)
    assert result["compared_edges"] == 20


def test_worst_of_last_ten_either_sign_and_order():
    late = figures([0.0] * 10 + [5e-12] * 9 + [-40e-12])
    early = figures([0.0] * 10 + [-40e-12] + [5e-12] * 9)
    assert late["phase_error_ps"] == pytest.approx(40)
    assert early["phase_error_ps"] == pytest.approx(40)
    assert late["mean_phase_error_ps"] == pytest.approx(0.5)


def test_reversed_sign_keeps_magnitudes():
    ahead = figures([-200e-12] + [-8e-12] * 10 + [-2e-12] * 9)
    behind = figures([200e-12] + [8e-12] * 10 + [2e-12] * 9)
    assert ahead["initial_phase_error_ps"] == pytest.approx(-200)
    assert behind["initial_phase_error_ps"] == pytest.approx(200)
    assert ahead["phase_error_ps"] == pytest.approx(behind["phase_error_ps"])
    assert ahead["mean_phase_error_ps"] == pytest.approx(-behind["mean_phase_error_ps"])


def test_drift_between_groups_of_five():
    assert figures([0.0] * 10 + [10e-12] * 5 + [2e-12] * 5)["drift_ps"] == pytest.approx(8)
    assert figures([0.0] * 10 + [2e-12] * 5 + [10e-12] * 5)["drift_ps"] == pytest.approx(8)


def test_stopped_divider_fails():
    ref, div = edges([5e-12] * 30)
    with pytest.raises(ValueError, match="0 divided edges"):
        lockrun.paired_errors(ref, div[:15], TREF, ref[-1] + 0.6 * TREF)


def test_extra_divided_edge_fails():
    ref, div = edges([5e-12] * 20)
    div = np.sort(np.append(div, ref[10] + 0.5e-9))
    with pytest.raises(ValueError, match="2 divided edges"):
        lockrun.paired_errors(ref, div, TREF, ref[-1] + 0.6 * TREF)


def test_run_cut_short_fails():
    ref, div = edges([5e-12] * 20)
    with pytest.raises(ValueError, match="before the stop"):
        lockrun.paired_errors(ref[:12], div[:11], TREF, ref[-1] + 0.6 * TREF)


def test_too_few_edges_fails():
    with pytest.raises(ValueError):
        figures([0.0] * 6)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "lock.dat"
    path.write_text("time v(ref) v(div)\n0 0 0\n1e-12 0.1 x\n")
    with pytest.raises(ValueError, match="not a number"):
        read_table(path)
    path.write_text("time v(ref)\n0 0\n1e-12 0.1\n")
    with pytest.raises(ValueError, match="missing columns"):
        read_table(path, need=["time", "v(ref)", "v(div)"])


def test_pulses_and_widest_by_cycle():
    t = np.arange(0, 12e-9, 1e-12)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for k, (wide_up, wide_dn) in enumerate([(250e-12, 45e-12), (45e-12, 90e-12), (45e-12, 45e-12)]):
        start = (k + 1) * TREF - 3e-9
        up[(t >= start) & (t < start + wide_up)] = 0.7
        dn[(t >= start) & (t < start + wide_dn)] = 0.7
    ups = lockrun.pulses(t, up, 0.35)
    dns = lockrun.pulses(t, dn, 0.35)
    widest = lockrun.widest_by_cycle(np.array([1e-9, 5e-9, 9e-9]), TREF, ups, dns)
    assert widest * 1e12 == pytest.approx([250, 90, 45], abs=1.5)
    swapped = lockrun.widest_by_cycle(np.array([1e-9, 5e-9, 9e-9]), TREF, dns, ups)
    assert swapped == pytest.approx(widest)


def lone_parts():
    """UP 14 ps ahead of DN in lock, then DN alone for 300 ps with its delayed copy 45 ps on."""
    t = np.arange(0, 3e-9, 1e-12)
    up = np.where((t >= 1.000e-9) & (t < 1.060e-9), 0.7, 0.0)
    dn = np.where((t >= 1.014e-9) & (t < 1.060e-9), 0.7, 0.0)
    dn = np.where((t >= 2.0e-9) & (t < 2.3e-9), 0.7, dn)
    late_dn = np.where(t >= 2.045e-9, 0.7, 0.0)
    return t, up, dn, late_dn


def test_unmatched_parts_of_pfd_pulses():
    t, up, dn, _ = lone_parts()
    up_only = lockrun.unmatched(t, up, dn, 0.35)
    dn_only = lockrun.unmatched(t, dn, up, 0.35)
    assert up_only[:, 1] * 1e12 == pytest.approx([14], abs=1.5)
    assert up_only[:, 0] == pytest.approx([1e-9], abs=1.5e-12)
    assert dn_only[:, 1] * 1e12 == pytest.approx([300], abs=1.5)


def test_delay_threshold_from_the_lone_part():
    t, up, dn, late_dn = lone_parts()
    assert lockrun.delay_threshold(t, dn, up, late_dn, 0.35) * 1e12 == pytest.approx(45, abs=1.5)
    # a copy that rises after the lone part has ended belongs to no part
    assert np.isnan(lockrun.delay_threshold(t, up, dn, np.where(t >= 1.03e-9, 0.7, 0.0), 0.35))
    assert np.isnan(lockrun.delay_threshold(t, dn, up, np.zeros_like(t), 0.35))


def test_lock_count():
    widths = np.array([200, 150, 120] + [50] * 40) * 1e-12
    assert lockrun.rule_arm_cycle(widths, 130e-12) == 2 + 31
    widths[20] = 140e-12
    assert lockrun.rule_arm_cycle(widths, 130e-12) is None
    assert lockrun.rule_arm_cycle(widths, 130e-12, count=20) == 40


def test_start_frequency_from_ring_edges():
    f = 4.012e9
    clk = 0.3e-9 + np.arange(40) / f
    assert lockrun.start_state(clk, 1e-9, 5e-9) == pytest.approx(f, rel=1e-9)
    with pytest.raises(ValueError):
        lockrun.start_state(clk, 1e-9, 1.5e-9)


def test_model_start_from_synthetic_track():
    loop = model.Loop(icp=20e-6, kvco=3.9e9, n=16, v0=0.355)
    offset = 2e-3
    truth = model.simulate(loop, 30, phase_error=150e-12, vctrl_offset=offset).errors
    f_start = loop.n * loop.f_ref + loop.kvco * offset
    track = lockrun.model_track(loop, truth[0], f_start, truth.size)
    assert lockrun.step_error_pct(truth, track) == pytest.approx(0, abs=1e-3)
    # no frequency error in the start leaves the 0.2 % residual of the fitted line
    plain = lockrun.model_track(loop, truth[0], loop.n * loop.f_ref, truth.size)
    assert lockrun.step_error_pct(truth, plain) > 10


def test_step_error_known_answer():
    assert lockrun.step_error_pct([0, 10e-12, 0], [0, -30e-12, 0]) == pytest.approx(20)
    with pytest.raises(ValueError):
        lockrun.step_error_pct([0, 1e-12], [0])


def test_kvco_from_band_points():
    fit = {"bands": [{"band": 13, "vctrl": [0.3, 0.4, 0.5], "f_hz": [3.6e9, 4.0e9, 4.4e9]}]}
    assert lockrun.kvco_at(fit, 13, 0.42) == pytest.approx(4e9, rel=1e-6)
    with pytest.raises(ValueError):
        lockrun.kvco_at(fit, 12, 0.4)


def test_falling_crossing_of_ring_node():
    t = np.arange(0, 2e-9, 0.5e-12)
    node = 0.45 + 0.1 * np.cos(2 * np.pi * 4e9 * t)
    # falling mid-swing crossings at (k + 1/4) / 4 GHz
    assert lockrun.falling_crossing(t, node, 1.0e-9) == pytest.approx(1.0625e-9, abs=0.2e-12)
    with pytest.raises(ValueError):
        lockrun.falling_crossing(t, np.full_like(t, 0.45), 1.0e-9)


def test_displacement_error_both_signs():
    model_track = np.array([-2.5e-12, -2.0e-12, -1.6e-12])
    assert lockrun.displacement_error_pct(model_track * 1.1, model_track) == pytest.approx(10)
    assert lockrun.displacement_error_pct(-model_track, model_track) == pytest.approx(200)
    with pytest.raises(ValueError):
        lockrun.displacement_error_pct(model_track, np.zeros(3))


def test_track_file_round_trip_and_garbled(tmp_path):
    run = {"times": np.array([5e-9, 9e-9]), "errors": np.array([2e-10, 1.5e-10]),
           "model_errors": np.array([1.9e-10, 1.4e-10])}
    path = tmp_path / "track.csv"
    lockrun.write_track(path, run, 150e-9)
    tarm, times, transistor, modelled = lockrun.read_track(path)
    assert tarm == pytest.approx(150e-9)
    assert transistor == pytest.approx(run["errors"])
    assert modelled == pytest.approx(run["model_errors"])
    path.write_text(path.read_text().replace("1.500000e-10", "x"))
    with pytest.raises(ValueError):
        lockrun.read_track(path)


def test_deck_from_template_and_ring_starts():
    codes = lockrun.normalise_codes({"band": 13, "vctrl": 0.35, "icp_code": 11})
    values = lockrun.deck_values(codes, tshift=-0.16e-9)
    text = lockrun.deck_text(values, "header.spice", "cells.spice", start=1)
    assert "@" not in text.split(".control")[0]
    assert lockrun.RING_STARTS[1] in text and lockrun.RING_STARTS[0] not in text
    assert ".param band0=1 band1=0 band2=1 band3=1 n0=1 n1=1" in text
    assert ".param icp0=1 icp1=1 icp2=0 icp3=1" in text
    with pytest.raises(ValueError):
        lockrun.deck_values(codes, tsift=0.0)
    del values["tarm"]
    with pytest.raises(ValueError):
        lockrun.deck_text(values, "header.spice", "cells.spice")


def test_strike_sources_carry_their_charge():
    codes = lockrun.normalise_codes({"band": 13, "vctrl": 0.35, "icp_code": 11})
    clean = lockrun.deck_text(lockrun.deck_values(codes), "header.spice", "cells.spice")
    assert "Iring xl.r1p 0 0\n" in clean and "Ifilter 0 xl.vctrl 0\n" in clean
    struck = lockrun.deck_values(codes, qring=0.3e-15, tring=50e-9)
    assert struck["filter_source"] == "0"
    pairs = [float(x) for x in struck["ring_source"][4:-1].split()]
    times, current = np.array(pairs[0::2]), np.array(pairs[1::2])
    assert np.trapezoid(current, times) == pytest.approx(0.3e-15, rel=1e-5)
    assert times[np.argmax(current)] == pytest.approx(50.001e-9)
    with pytest.raises(ValueError):
        lockrun.deck_values(codes, qfilter=0.3e-15)


def test_step_trim():
    # a coarse run 0.06 % slow at 4 GHz needs 0.75 mV more at 3.2 GHz/V, and a fast one less
    fine, coarse = {"f_start": 4.0e9}, {"f_start": 4.0e9 * (1 - 6e-4)}
    assert lockrun.step_trim(fine, coarse, 3.2e9) == pytest.approx(0.75e-3, rel=1e-6)
    assert lockrun.step_trim(coarse, fine, 3.2e9) == pytest.approx(-0.75e-3, rel=1e-6)
    with pytest.raises(ValueError):
        lockrun.step_trim(fine, coarse, 0.0)


def fake_starts(monkeypatch, landing):
    """prerun stand-in: landing(step) is the first ring start whose operating point converges."""
    calls = []

    def prerun(codes, folder, header, netlist, vdd, t_ref, step=lockrun.MAX_STEP_S, first=0):
        calls.append((folder.name, first))
        return {"start": max(first, landing(step)), "cpu": 10.0, "step": step}

    monkeypatch.setattr(lockrun, "prerun", prerun)
    return calls


STEPS = {"lock_start": 1e-12, "lock_start_coarse": 3e-12, "lock_start_strike": 2e-12}


def test_start_runs_side_by_side_on_one_start(monkeypatch, tmp_path):
    calls = fake_starts(monkeypatch, lambda step: 1)
    runs = lockrun.start_runs({}, tmp_path, "h", "n", 0.7, TREF, STEPS)
    assert sorted(calls) == [("lock_start", 0), ("lock_start_coarse", 0), ("lock_start_strike", 0)]
    assert [runs[name]["step"] for name in STEPS] == [1e-12, 3e-12, 2e-12]
    assert {run["start"] for run in runs.values()} == {1}


def test_start_run_that_lands_early_is_run_again(monkeypatch, tmp_path):
    # the fine run needs start 2; a coarse run that got through at 0 is run again from 2
    calls = fake_starts(monkeypatch, lambda step: 2 if step == 1e-12 else 0)
    runs = lockrun.start_runs({}, tmp_path, "h", "n", 0.7, TREF, STEPS)
    assert ("lock_start_coarse", 2) in calls and ("lock_start_strike", 2) in calls
    assert runs["lock_start_coarse"]["start"] == 2
    assert runs["lock_start_coarse"]["cpu"] == 20.0
    assert runs["lock_start"]["cpu"] == 10.0
