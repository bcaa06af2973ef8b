import re
from pathlib import Path

import numpy as np
import pytest

from isetwin import measure
from waves import pulses, square, timebase

CASES = Path(__file__).parent / "cases"


# read_table

def write(tmp_path, text, name="out.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_table_ngspice_file():
    table = measure.read_table(CASES / "wrdata_rc.txt", need=["v(a)", "v(b)"])
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["time"].size == 71
    assert table["time"][-1] == pytest.approx(300e-12)
    rise = measure.crossings(table["time"], table["v(a)"], 0.35, "rise")
    fall = measure.crossings(table["time"], table["v(a)"], 0.35, "fall")
    assert rise == pytest.approx([30e-12], abs=1e-15)
    assert fall == pytest.approx([150e-12], abs=1e-15)


def test_read_table_written(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    lines = [" time            v(clk)          i(vdd)"]
    lines += [f" {x: .8e} {2 * x: .8e} {-x: .8e} " for x in t]
    table = measure.read_table(write(tmp_path, "\n".join(lines) + "\n"))
    assert np.allclose(table["time"], t)
    assert np.allclose(table["v(clk)"], 2 * t)
    assert np.allclose(table["i(vdd)"], -t)


@pytest.mark.parametrize("text", [
    "",
    "   \n\n",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-12\n",
    " time v(a)\n 0 1\n 1e-12 1 2\n",
    " time v(a)\n 0 1\n 1e-12 high\n",
    " time v(a)\n 0 1\n 1e-12 nan\n",
    " time v(a) time v(b)\n 0 1 0 2\n",
])
def test_read_table_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        measure.read_table(write(tmp_path, text))


def test_read_table_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_table(tmp_path / "absent.txt")


def test_read_table_missing_column():
    with pytest.raises(ValueError, match="v\\(c\\)"):
        measure.read_table(CASES / "wrdata_rc.txt", need=["v(a)", "v(c)"])


# crossings and periods

def test_crossings_sine():
    f, phase = 3.0e9, 0.6
    t = timebase(3e-9, 0.5e-12)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * f * t + phase)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, "fall")
    shift = phase / (2 * np.pi)
    assert rise == pytest.approx((np.arange(1, rise.size + 1) - shift) / f, abs=0.05e-12)
    assert fall == pytest.approx((np.arange(fall.size) + 0.5 - shift) / f, abs=0.05e-12)


def test_crossings_edges_not_swapped():
    t = timebase(2e-9)
    v = square(t, 400e-12, delay=50e-12, duty=0.25)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, "fall")
    both = measure.crossings(t, v, 0.35, "both")
    assert rise[:3] == pytest.approx([50e-12, 450e-12, 850e-12], abs=1e-15)
    assert fall[:3] == pytest.approx([150e-12, 550e-12, 950e-12], abs=1e-15)
    assert np.all(np.diff(both) > 0)
    assert both.size == rise.size + fall.size


def test_crossing_on_a_sample_counts_once():
    t = np.arange(6) * 1e-12
    v = np.array([0.0, 0.35, 0.7, 0.35, 0.0, 0.0])
    assert measure.crossings(t, v, 0.35, "rise") == pytest.approx([1e-12])
    assert measure.crossings(t, v, 0.35, "fall") == pytest.approx([3.5e-12])


def test_crossings_bad_input():
    t = timebase(1e-9)
    with pytest.raises(ValueError):
        measure.crossings(t, t[:-1], 0.35)
    with pytest.raises(ValueError):
        measure.crossings(t, t, 0.35, edge="up")
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], t, 0.35)


def test_periods_and_half_periods():
    t = timebase(3e-9)
    v = square(t, 300e-12, delay=20e-12, duty=0.3)
    assert measure.periods(t, v, 0.35) == pytest.approx(np.full(9, 300e-12), abs=1e-15)
    assert measure.periods(t, v, 0.35, "fall") == pytest.approx(np.full(9, 300e-12), abs=1e-15)
    halves = measure.half_periods(t, v, 0.35)
    assert halves[0::2] == pytest.approx(np.full(halves[0::2].size, 90e-12), abs=1e-15)
    assert halves[1::2] == pytest.approx(np.full(halves[1::2].size, 210e-12), abs=1e-15)


# frequency

def test_frequency_after_start():
    t = timebase(6e-9)
    slow = square(t, 500e-12, delay=10e-12)
    fast = square(t, 250e-12, delay=10e-12)
    v = np.where(t < 2.9e-9, slow, fast)
    assert measure.frequency(t, v, 0.35, start=3e-9) == pytest.approx(4.0e9, rel=1e-6)
    assert measure.frequency(t, slow, 0.35) == pytest.approx(2.0e9, rel=1e-6)


def test_frequency_too_few_periods():
    t = timebase(1e-9)
    v = square(t, 400e-12, delay=300e-12)
    assert measure.crossings(t, v, 0.35).size == 2
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.35)
    with pytest.raises(ValueError):
        measure.frequency(t, np.zeros_like(t), 0.35)


# phase errors

@pytest.mark.parametrize("offset", [25e-12, -40e-12, 1.5e-9])
def test_phase_errors_sign(offset):
    t = timebase(40e-9, 2e-12)
    ref = square(t, 4e-9, delay=2e-9, edge=20e-12)
    fb = square(t, 4e-9, delay=2e-9 + offset, edge=20e-12)
    times, errors = measure.phase_errors(t, ref, fb, 0.35)
    assert times[:2] == pytest.approx([2e-9, 6e-9], abs=1e-15)
    assert errors == pytest.approx(np.full(errors.size, offset), abs=1e-15)
    assert errors.size >= 8


def test_phase_errors_ramp():
    t = timebase(40e-9, 2e-12)
    ref = square(t, 4e-9, delay=2e-9, edge=20e-12)
    # feedback period 1 % long, so each edge falls 40 ps further behind
    fb = square(t, 4.04e-9, delay=2e-9, edge=20e-12)
    _, errors = measure.phase_errors(t, ref, fb, 0.35)
    assert np.diff(errors) == pytest.approx(np.full(errors.size - 1, 40e-12), abs=1e-14)


def test_phase_errors_no_pair():
    t = timebase(20e-9, 2e-12)
    ref = square(t, 4e-9, delay=2e-9, edge=20e-12)
    with pytest.raises(ValueError):
        measure.phase_errors(t, ref, np.zeros_like(t), 0.35)
    with pytest.raises(ValueError):
        measure.phase_errors(t, np.zeros_like(t), ref, 0.35)



TREF = 4e-9


def reference_and_divided(t, count, late=20e-12, stop_after=None, extra=None):
    """Reference edges at 1 ns + k*TREF, divided edges late by `late`, optionally cut or doubled."""
    rises = 1e-9 + TREF * np.arange(count)
    divided = rises[:stop_after] + late
    if extra is not None:
        divided = np.sort(np.append(divided, extra))
    return pulses(t, rises, TREF / 2), pulses(t, divided, 0.4e-9)


def test_phase_errors_every_edge():
    t = timebase(120.5e-9, 2e-12)
    ref, fb = reference_and_divided(t, 30)
    times, errors = measure.phase_errors(t, ref, fb, 0.35, stop=120.5e-9)
    assert times.size == 30
    assert times[-1] == pytest.approx(117e-9, abs=1e-15)
    assert errors == pytest.approx(np.full(30, 20e-12), abs=1e-15)


def test_phase_errors_stopped_divider():
    t = timebase(120.5e-9, 2e-12)
    ref, fb = reference_and_divided(t, 30, stop_after=15)
    with pytest.raises(ValueError, match="no feedback edge"):
        measure.phase_errors(t, ref, fb, 0.35)


def test_phase_errors_divider_that_starts_late():
    # edges ahead of the first pair are start-up and are left out
    t = timebase(40.5e-9, 2e-12)
    rises = 1e-9 + TREF * np.arange(10)
    ref, fb = pulses(t, rises, TREF / 2), pulses(t, rises[3:] - 30e-12, 0.4e-9)
    times, errors = measure.phase_errors(t, ref, fb, 0.35)
    assert times[0] == pytest.approx(13e-9, abs=1e-15)
    assert errors == pytest.approx(np.full(7, -30e-12), abs=1e-15)


def test_phase_errors_extra_feedback_edge():
    t = timebase(40.5e-9, 2e-12)
    ref, fb = reference_and_divided(t, 10, extra=[19e-9])
    with pytest.raises(ValueError, match="feedback edges against"):
        measure.phase_errors(t, ref, fb, 0.35)


def test_phase_errors_last_edge_may_wait_for_the_stop():
    # the last reference edge is 0.3 ns before the end, so its late divided edge is not due yet
    t = timebase(37.3e-9, 2e-12)
    ref, fb = reference_and_divided(t, 10, late=0.5e-9)
    times, _ = measure.phase_errors(t, ref, fb, 0.35)
    assert times[-1] == pytest.approx(33e-9, abs=1e-15)


def test_phase_errors_stop_checks():
    t = timebase(40.5e-9, 2e-12)
    ref, fb = reference_and_divided(t, 10)
    measure.phase_errors(t, ref, fb, 0.35, stop=40.5e-9)
    # the run ended before the deck's stop
    with pytest.raises(ValueError, match="before its stop"):
        measure.phase_errors(t, ref, fb, 0.35, stop=45e-9)
    # the reference itself stopped, so the last comparison is far from the stop
    ref, fb = reference_and_divided(t, 8)
    with pytest.raises(ValueError, match="over a reference period"):
        measure.phase_errors(t, ref, fb, 0.35, stop=40.5e-9)

# switchover

T = 250e-12


def handover(t, t_switch, skew):
    """Output on clock A until t_switch, then on healthy clock B that runs skew later."""
    clock_a = square(t, T, delay=30e-12)
    clock_b = square(t, T, delay=30e-12 + skew)
    return np.where(t < t_switch, clock_a, clock_b), clock_b


def test_switchover_counts_periods():
    t = timebase(5e-9, 0.5e-12)
    t_fault = 1.0e-9
    out, healthy = handover(t, 1.45e-9, 100e-12)
    periods = measure.switchover_periods(t, out, healthy, t_fault, T, 0.35, 5e-12)
    # B is high at the 1450 ps handover, which makes a stray edge, so B's edge at 1630 ps is the answer
    assert periods == pytest.approx((1.63e-9 - t_fault) / T, abs=1e-3)


def test_switchover_already_aligned():
    t = timebase(3e-9, 0.5e-12)
    clock = square(t, T, delay=30e-12)
    periods = measure.switchover_periods(t, clock, clock, 1.0e-9, T, 0.35, 5e-12)
    assert periods == pytest.approx(30e-12 / T, abs=1e-3)


def test_switchover_takes_the_lasting_alignment():
    t = timebase(5e-9, 0.5e-12)
    t_fault = 1.0e-9
    out, healthy = handover(t, 1.9e-9, 100e-12)
    # a lone edge of A that happens to line up with B before the handover
    lucky = square(t, T, delay=130e-12)
    out = np.where((t > 1.3e-9) & (t < 1.5e-9), lucky, out)
    periods = measure.switchover_periods(t, out, healthy, t_fault, T, 0.35, 5e-12)
    assert periods == pytest.approx((2.13e-9 - t_fault) / T, abs=1e-3)


def test_switchover_missing_edge_is_not_settled():
    t = timebase(5e-9, 0.5e-12)
    t_fault = 1.0e-9
    out, healthy = handover(t, 1.2e-9, 100e-12)
    # output held high through B's edge at 2630 ps, every output edge still on a B edge
    out = np.where((t > 2.4e-9) & (t < 2.8e-9), 0.7, out)
    periods = measure.switchover_periods(t, out, healthy, t_fault, T, 0.35, 5e-12)
    assert periods == pytest.approx((2.88e-9 - t_fault) / T, abs=1e-3)


def test_switchover_output_stopped_after_the_handover():
    t = timebase(5e-9, 0.5e-12)
    out, healthy = handover(t, 1.45e-9, 100e-12)
    measure.switchover_periods(t, out, healthy, 1.0e-9, T, 0.35, 5e-12)
    # every output edge up to 3.9 ns lies on B, but B's edges after it have none
    out = np.where(t > 3.9e-9, 0.0, out)
    with pytest.raises(ValueError, match="never settles"):
        measure.switchover_periods(t, out, healthy, 1.0e-9, T, 0.35, 5e-12)


def test_switchover_never_settles():
    t = timebase(4e-9, 0.5e-12)
    clock_a = square(t, T, delay=30e-12)
    clock_b = square(t, T, delay=130e-12)
    with pytest.raises(ValueError):
        measure.switchover_periods(t, clock_a, clock_b, 1e-9, T, 0.35, 5e-12)
    with pytest.raises(ValueError):
        measure.switchover_periods(t, np.zeros_like(t), clock_b, 1e-9, T, 0.35, 5e-12)


# stopped and off-frequency clocks

def test_open_span_known():
    assert measure.open_span([1e-9, 1.2e-9], 1.3e-9, T) == pytest.approx(100e-12)
    assert measure.open_span([1e-9, 1.3e-9], 1.3e-9, T) == 0.0
    with pytest.raises(ValueError, match="output stopped"):
        measure.open_span([1e-9, 1.17e-9], 1.3e-9, T)


def test_open_span_needs_an_edge():
    with pytest.raises(ValueError):
        measure.open_span([], 1.3e-9, T)


def test_mean_period_known():
    t = timebase(3e-9, 0.5e-12)
    edges = measure.crossings(t, square(t, 240e-12, delay=10e-12), 0.35, "rise")
    assert measure.mean_period(edges, 0.5e-9, 2.5e-9) == pytest.approx(240e-12, rel=1e-4)
    with pytest.raises(ValueError, match="1 whole periods"):
        measure.mean_period(edges, 0.5e-9, 1.0e-9)
    with pytest.raises(ValueError, match="0 whole periods"):
        measure.mean_period([], 0.5e-9, 2.5e-9)


def test_cycle_period_takes_the_nearest_edges():
    # 16 periods of 250 ps a cycle, drifting 8 ps later over two cycles
    edges = 1e-9 + 250e-12 * np.arange(40) + 0.25e-12 * np.arange(40)
    reference = np.array([1e-9 + 4 * 250e-12, 1e-9 + 36 * 250e-12])
    assert measure.cycle_period(edges, reference) == pytest.approx(250.25e-12, rel=1e-6)
    # a lost edge shows as a longer mean period
    assert measure.cycle_period(np.delete(edges, 20), reference) == pytest.approx(
        (edges[36] - edges[4]) / 31, rel=1e-6)


def test_cycle_period_needs_edges_over_the_cycles():
    edges = 1e-9 + 250e-12 * np.arange(20)
    with pytest.raises(ValueError):
        measure.cycle_period(edges, np.array([2e-9, 10e-9]))
    with pytest.raises(ValueError):
        measure.cycle_period(edges, np.array([2e-9]))


@pytest.mark.parametrize("measured, error", [(245.7e-12, -1.72), (254.3e-12, 1.72)])
def test_period_error_sign_and_limit(measured, error):
    with pytest.raises(ValueError, match=re.escape(f"{error:+.2f} % off 250.00 ps")):
        measure.period_error(measured, 250e-12, 2e-3)
    assert 100 * measure.period_error(measured, 250e-12, 0.02) == pytest.approx(error, abs=0.01)


def test_period_error_garbled():
    with pytest.raises(ValueError):
        measure.period_error(float("nan"), 250e-12, 2e-3)
    with pytest.raises(ValueError):
        measure.period_error(250e-12, 0.0, 2e-3)


def test_paired_skew_known():
    first = np.array([1e-9, 5e-9, 9e-9])
    second = first + np.array([3e-12, -7e-12, 1e-12])
    assert measure.paired_skew(first, second, 2e-9) == pytest.approx([3e-12, -7e-12, 1e-12], abs=1e-18)
    assert measure.paired_skew(second, first, 2e-9) == pytest.approx([-3e-12, 7e-12, -1e-12], abs=1e-18)


@pytest.mark.parametrize("second", [
    [1e-9, 5e-9],
    [1e-9, 5e-9, 9e-9, 13e-9],
    [1e-9, 7.5e-9, 9e-9],
    [1e-9, 1.1e-9, 9e-9],
    [],
])
def test_paired_skew_unpaired_fails(second):
    with pytest.raises(ValueError):
        measure.paired_skew(np.array([1e-9, 5e-9, 9e-9]), np.array(second), 2e-9)


# band overlap

def test_band_overlap_known():
    bands = [(2.0e9, 2.4e9), (2.3e9, 2.8e9), (2.76e9, 3.3e9)]
    f_low, f_high, least = measure.band_overlap(bands)
    assert f_low == 2.0e9
    assert f_high == 3.3e9
    # pair 0-1: 0.1/0.4 = 25 %, pair 1-2: 0.04/0.5 = 8 %
    assert least == pytest.approx(8.0)


def test_band_overlap_worst_in_either_place():
    first = [(2.0e9, 2.22e9), (2.2e9, 2.5e9), (2.4e9, 2.7e9)]
    last = [(2.0e9, 2.3e9), (2.2e9, 2.5e9), (2.48e9, 2.7e9)]
    assert measure.band_overlap(first)[2] == pytest.approx(100 * 0.02 / 0.22)
    assert measure.band_overlap(last)[2] == pytest.approx(100 * 0.02 / 0.22)


def test_band_overlap_gap_is_negative():
    _, _, least = measure.band_overlap([(2.0e9, 2.2e9), (2.3e9, 2.6e9)])
    assert least == pytest.approx(-50.0)


@pytest.mark.parametrize("bands", [
    [(2.0e9, 2.4e9)],
    [],
    [(2.0e9, 2.4e9), (2.6e9, 2.5e9)],
    [(2.3e9, 2.8e9), (2.0e9, 2.4e9)],
    [(2.0e9, 2.4e9, 1.0), (2.3e9, 2.8e9, 1.0)],
    [(2.0e9, float("nan")), (2.3e9, 2.8e9)],
])
def test_band_overlap_garbled(bands):
    with pytest.raises(ValueError):
        measure.band_overlap(bands)


# cycle counts

def test_cycle_counts_known():
    clock = np.arange(40) * 250e-12 + 10e-12
    divided = clock[[2, 18, 34]] + 30e-12
    assert list(measure.cycle_counts(clock, divided)) == [16, 16]


def test_cycle_counts_catches_a_lost_edge():
    clock = np.arange(60) * 250e-12
    divided = clock[[2, 18, 33, 50]] + 30e-12
    assert list(measure.cycle_counts(clock, divided)) == [16, 15, 17]
    assert list(measure.cycle_counts(np.delete(clock, 10), divided)) == [15, 15, 17]


@pytest.mark.parametrize("clock, divided", [
    (np.arange(10) * 1.0, [2.5]),
    (np.arange(10) * 1.0, [5.5, 2.5]),
    (np.arange(10) * 1.0, [2.5, 12.5]),
    ([], [2.5, 5.5]),
])
def test_cycle_counts_garbled(clock, divided):
    with pytest.raises(ValueError):
        measure.cycle_counts(clock, divided)


# tone amplitude

def test_tone_amplitude_known():
    t = np.sort(np.concatenate([timebase(20e-9, 7e-12), [3.3e-12, 9.1e-9]]))
    v = 0.4 + 2e6 * t + 3e-4 * np.sin(2 * np.pi * 250e6 * t + 0.7)
    v += 1e-4 * np.cos(2 * np.pi * 500e6 * t)
    assert measure.tone_amplitude(t, v, 250e6) == pytest.approx(3e-4, rel=1e-3)


def test_tone_amplitude_absent():
    t = timebase(16e-9, 5e-12)
    v = 0.4 + 1e-4 * np.sin(2 * np.pi * 500e6 * t)
    assert measure.tone_amplitude(t, v, 250e6) < 5e-6


def test_tone_amplitude_garbled():
    t = timebase(2e-9, 5e-12)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, np.zeros_like(t), 250e6)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, np.zeros(3), 250e6)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, np.full_like(t, np.nan), 1e9)
