import numpy as np
import pytest

from benches import detector as bench
from isetwin import detector
from waves import VDD, pulses, timebase

T = 250e-12


def ring(t, edge=30e-12, jump_at=None, jump=0.0):
    """Differential ring pair whose p rises through n at edge + k*T, late by jump after jump_at."""
    shift = np.where(t >= jump_at, jump, 0.0) if jump_at is not None else 0.0
    phase = 2 * np.pi * (t - edge - shift) / T
    return 0.5 + 0.3 * np.sin(phase), 0.5 - 0.3 * np.sin(phase)


def test_plan_covers_the_period_in_both_signs():
    plan = detector.strike_plan(5e-15, 16)
    assert len(plan) == 32
    assert [strike.sign for strike in plan[:4]] == [1, -1, 1, -1]
    assert sorted(strike.fraction for strike in plan if strike.sign < 0) == pytest.approx(np.arange(16) / 16)
    assert plan[3].fraction == pytest.approx(1 / 16)
    assert not plan[0].small
    assert detector.strike_plan(0.3e-15, 4)[0].small


def test_timing_fractions_follow_the_ring_after_a_jump():
    t = timebase(3e-9, 0.5e-12)
    p, n = ring(t, jump_at=1.0e-9, jump=40e-12)
    edges = detector.ring_edges(t, p, n)
    assert edges[0] == pytest.approx(30e-12, abs=0.1e-12)
    period = detector.ring_period(edges, 0, 0.9e-9)
    assert period == pytest.approx(T, rel=1e-4)

    # 30 + 3T before the jump, 70 + 6T after it
    fractions = detector.timing_fractions(edges, [30e-12 + 3 * T + 50e-12, 70e-12 + 6 * T + 200e-12], period)
    assert fractions == pytest.approx([0.2, 0.8], abs=2e-3)


def test_timing_before_any_edge_fails():
    t = timebase(1e-9, 0.5e-12)
    edges = detector.ring_edges(t, *ring(t))
    with pytest.raises(ValueError):
        detector.timing_fractions(edges, [10e-12], T)


def test_largest_gap_wraps_round_the_period():
    assert detector.largest_gap([0.0, 0.25, 0.5, 0.75]) == pytest.approx(0.25)
    assert detector.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert detector.largest_gap([0.9, 0.2, 0.1]) == pytest.approx(0.7)
    assert detector.largest_gap([0.05, 0.95]) == pytest.approx(0.9)


def test_flag_delays_and_misses():
    t = timebase(2e-9, 0.5e-12)
    flag = pulses(t, [0.5e-9 + 60e-12, 1.5e-9 + 250e-12], 100e-12)
    delays = detector.flag_delays(t, flag, VDD / 2, [0.5e-9, 1.0e-9, 1.5e-9], 200e-12)
    assert delays[0] == pytest.approx(60e-12, abs=0.5e-12)
    assert np.isnan(delays[1])
    assert np.isnan(delays[2])


def test_flag_already_high_fails():
    t = timebase(1e-9, 0.5e-12)
    flag = pulses(t, [0.3e-9], 400e-12)
    with pytest.raises(ValueError):
        detector.flag_delays(t, flag, VDD / 2, [0.5e-9], 200e-12)


def test_residuals_are_one_period_means():
    t = timebase(2e-9, 0.5e-12)
    mean = 0.5 + 0.002 * (t > 1.0e-9) + 0.01 * np.sin(2 * np.pi * t / (T / 2))
    found = detector.residuals(t, mean, [0.9e-9, 1.5e-9], T, 0.5)
    assert found == pytest.approx([0.0, 0.002], abs=1e-4)


def test_charge_of_a_decaying_current():
    t = timebase(400e-12, 0.25e-12)
    current = np.where(t >= 100e-12, 1e-3 * np.exp(-(t - 100e-12) / 15e-12), 0.0)
    assert detector.charge_between(t, current, 90e-12, 300e-12) == pytest.approx(15e-15, rel=1e-2)
    assert detector.charge_between(t, -current, 90e-12, 300e-12) == pytest.approx(-15e-15, rel=1e-2)
    with pytest.raises(ValueError):
        detector.charge_between(t, current, 500e-12, 600e-12)


def test_releases_pair_with_their_own_strike():
    t = timebase(3e-9, 0.5e-12)
    clear = pulses(t, [0.2e-9, 1.2e-9], 50e-12)
    released = detector.releases_before(t, clear, VDD / 2, [0.5e-9, 1.6e-9])
    assert released == pytest.approx([0.25e-9, 1.25e-9], abs=0.5e-12)
    with pytest.raises(ValueError):
        detector.releases_before(t, clear, VDD / 2, [1.4e-9, 1.6e-9])


def test_struck_times_from_the_log():
    text = "edge_0 = 4.0e-09\nstrike_0 = 4.2e-09\nstrike_1 = 5.5e-09\n"
    assert detector.struck_times(text, 2) == pytest.approx([4.2e-9, 5.5e-9])
    with pytest.raises(ValueError):
        detector.struck_times(text, 3)
    with pytest.raises(ValueError):
        detector.struck_times("strike_0 = 5e-9\nstrike_1 = 4e-9\n", 2)


def test_strike_figures_by_polarity():
    plan = [detector.Strike(5e-15, 1, 0.0), detector.Strike(5e-15, 1, 0.5),
            detector.Strike(5e-15, -1, 0.0), detector.Strike(5e-15, -1, 0.5),
            detector.Strike(0.3e-15, 1, 0.0), detector.Strike(0.3e-15, -1, 0.0)]
    figures = detector.strike_figures(plan, [50e-12, 90e-12, np.nan, 40e-12, 30e-12, np.nan])
    assert figures == {"strike_up_missed": 1, "strike_down_missed": 0,
                       "strike_up_delay_max_ps": pytest.approx(40.0),
                       "strike_down_delay_max_ps": pytest.approx(90.0),
                       "small_strike_flags": 1}

    # the slowest flag in the other order
    swapped = detector.strike_figures(plan, [90e-12, 50e-12, 40e-12, np.nan, np.nan, np.nan])
    assert swapped["strike_down_delay_max_ps"] == pytest.approx(90.0)
    assert swapped["small_strike_flags"] == 0
    with pytest.raises(ValueError):
        detector.strike_figures(plan, [50e-12])


def test_lone_figures():
    t = timebase(4e-9, 1e-12)
    quiet = np.zeros_like(t)
    stepped = pulses(t, [2.3e-9], 5e-9)
    assert bench.lone_figures({"time": t, "v(clean_ckf)": quiet, "v(step_ckf)": stepped}, VDD) == (0, 0)
    early = pulses(t, [1.5e-9], 5e-9)
    assert bench.lone_figures({"time": t, "v(clean_ckf)": early, "v(step_ckf)": quiet}, VDD) == (1, 1)
    with pytest.raises(ValueError):
        bench.lone_figures({"time": t[t < 3e-9], "v(clean_ckf)": quiet[t < 3e-9],
                            "v(step_ckf)": quiet[t < 3e-9]}, VDD)


def test_stepped_clock_is_late_by_a_quarter_period():
    text = " ".join(bench.clock_pwl("cs", 2e-9, True))
    assert "1885.00p 0 1905.00p {vdd} 2072.50p {vdd}" in text
    assert text.replace("+", " ").split()[-3:] == ["3967.50p", "{vdd}", ")"]


def test_next_pause_leads_the_next_timing_by_the_margin():
    plan = [detector.Strike(5e-15, 1, 0.5), detector.Strike(5e-15, -1, 0.5), detector.Strike(5e-15, 1, 0.5625)]
    text = "\n".join(bench.strike_control(plan, "strikes", VDD, 20e-9, 4e-9))
    assert text.count("\nresume") == 3
    assert "let next = strike_0 + 3.8125 * period - 1.5e-10" in text
    assert "let next = strike_1 + 3.875 * period - 1.5e-10" in text
    assert "alter @istrike[exp] = [ 0 -0.0003125 $&strike_1 1e-12 $&fall 1.5e-11 ]" in text
    assert 'echo "strikes_done"' in text


def test_decks_end_with_their_own_mark():
    class Corner:
        name, vdd, header, netlist = "tt", VDD, "header.spice", "cells.spice"

    lone = bench.lone_deck(Corner, bench.RING_4G, "lone_seed3")
    assert "wrdata lone_seed3.dat" in lone and 'echo "lone_seed3_done"' in lone
    strikes = bench.strike_deck(Corner, bench.RING_4G, bench.PLAN, "strikes_seed3")
    assert "wrdata strikes_seed3.dat" in strikes and 'echo "strikes_seed3_done"' in strikes
    assert f"Vctrl vctrls 0 {bench.RING_4G.vctrl['tt']}" in strikes and "Rb3 vdd band3 1k" in strikes and "Rb1 0 band1 1k" in strikes


def test_highest_level_in_each_span():
    t = timebase(2e-9, 0.5e-12)
    flag = pulses(t, [0.6e-9], 100e-12)
    found = detector.highest_between(t, flag, [0.1e-9, 0.5e-9], [0.4e-9, 0.9e-9])
    assert found[0] == pytest.approx(0.0)
    assert found[1] == pytest.approx(VDD)


def test_ring_period_needs_three_edges():
    with pytest.raises(ValueError):
        detector.ring_period(np.array([0.1e-9, 0.35e-9]), 0, 1e-9)
