import re
from pathlib import Path

import numpy as np
import pytest

from benches import divider
import waves
from waves import wave, write_table

DECK = Path(__file__).resolve().parents[1] / "benches" / "divider.sp"
VDD = 0.7
LEVEL = VDD / 2
STEP = 250e-12
RAMP = 20e-12
REFERENCE_START = 0.52e-9
TSPC_DELAY = 15e-12
COUNTER_DELAY = 35e-12


def deck_layout():
    text = DECK.read_text()
    wrdata = next(line.split() for line in text.splitlines() if line.strip().startswith("wrdata"))
    ratios = re.search(r"compose nlist values (.*)", text).group(1).split()
    gigahertz = re.search(r"compose flist values (.*)", text).group(1).split()
    runs = [(int(ratio), round(float(f) * 1000)) for ratio, f in zip(ratios, gigahertz)]
    return ["time"] + wrdata[2:], runs


COLUMNS, RUNS = deck_layout()


def stop_time(ratio, mhz):
    return 4.5e-9 + (4 * ratio + 4) / (mhz * 1e6)


def release_time():
    return REFERENCE_START + 4e-9


def divided_rises(ratio, mhz, clock_start=0.13e-9, step=None, skip_last=0):
    """Counter output on half's falling edges, first near one divided period after release."""
    period = 1 / (mhz * 1e6)
    step = step or ratio
    half_falls = clock_start + (2 * np.arange(200) + 1) * period + TSPC_DELAY
    first = half_falls[half_falls > release_time() + (step - 1) * period][0]
    rises = first + COUNTER_DELAY + np.arange(0, 200) * step * period
    rises = rises[rises < stop_time(ratio, mhz) - 2 * RAMP]
    return rises[:rises.size - skip_last]


def divider_table(ratio, mhz, clock_start=0.13e-9, rises=None, stop=None):
    period = 1 / (mhz * 1e6)
    stop = stop or stop_time(ratio, mhz)
    rises = divided_rises(ratio, mhz, clock_start) if rises is None else rises

    clock = clock_start + np.arange(0, stop / period) * period
    clock_edges = np.ravel(np.column_stack([clock, clock + period / 2]))
    half_edges = clock + TSPC_DELAY
    reference = REFERENCE_START + np.arange(0, stop / 4e-9) * 4e-9
    reference_edges = np.ravel(np.column_stack([reference, reference + 2e-9]))
    divided_edges = np.ravel(np.column_stack([rises, rises + 4 * period]))

    edges = [clock_edges, half_edges, reference_edges, divided_edges]
    corners = np.concatenate([edge + offset for edge in edges for offset in (-RAMP / 2, RAMP / 2)])
    t = np.union1d(np.arange(0, stop, STEP), corners[corners < stop])
    t = np.append(t[t < stop], stop)
    columns = {
        "time": t,
        "v(clk)": wave(t, clock_edges),
        "v(ref)": wave(t, reference_edges),
        "v(half)": wave(t, half_edges),
        "v(div)": wave(t, divided_edges),
    }
    return {name: columns.get(name, np.zeros_like(t)) for name in COLUMNS}


def write_runs(folder, special=None):
    special = special or {}
    for ratio, mhz in RUNS:
        table = divider_table(ratio, mhz, **special.get((ratio, mhz), {}))
        write_table(folder / f"divider_{ratio}_{mhz}.txt", table)


def run_main(folder, monkeypatch, capsys):
    return waves.run_main(divider.main, folder, monkeypatch, capsys, SIGNOFF_VDD=VDD)


# one run

def test_locked_run_counts_right():
    table = divider_table(16, 4000)
    errors, first = divider.check_case(table, 16, 4e9, LEVEL)
    assert errors == 0

    # half falls at 395 ps + k x 500 ps, so div first rises at 8430 ps, 3910 ps after the release
    assert first == pytest.approx(3910e-12, abs=0.1e-12)


@pytest.mark.parametrize("clock_start, first", [(0.13e-9, 3910e-12), (0.33e-9, 4110e-12)])
def test_restart_sign_and_divider_delay(clock_start, first):
    table = divider_table(16, 4000, clock_start=clock_start)
    assert divider.check_case(table, 16, 4e9, LEVEL)[1] == pytest.approx(first, abs=0.1e-12)
    assert divider.divider_delay(table, LEVEL) == pytest.approx(TSPC_DELAY + COUNTER_DELAY, abs=0.1e-12)


def test_half_ratio_counts_every_cycle_wrong():
    # first edge 8 cycles early, and 7 more intervals of 8 cycles
    table = divider_table(16, 4000, rises=divided_rises(16, 4000, step=8))
    errors, first = divider.check_case(table, 16, 4e9, LEVEL)
    assert first == pytest.approx(1910e-12, abs=0.1e-12)
    assert errors == 8


@pytest.mark.parametrize("skip_last", [1, 2])
def test_missing_divided_edges_count(skip_last):
    table = divider_table(12, 4200, rises=divided_rises(12, 4200, skip_last=skip_last))
    assert divider.check_case(table, 12, 4.2e9, LEVEL)[0] == skip_last


def test_run_that_ended_early_fails():
    table = divider_table(14, 3500, stop=12e-9)
    with pytest.raises(ValueError, match="ends at"):
        divider.check_case(table, 14, 3.5e9, LEVEL)


def test_silent_divider_counts_every_expected_edge():
    table = divider_table(10, 2500, rises=np.array([]))
    assert divider.check_case(table, 10, 2.5e9, LEVEL) == (4, None)


# whole sweep

def test_sweep_figures(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["restart_delay_ps_n16"] == pytest.approx(3910, abs=0.1)
    assert figures["restart_error_ps_n16"] == pytest.approx(-90, abs=0.1)

    # at 2.5 GHz the half falls are 545 ps + k x 800 ps, so div rises at 8580 ps
    assert figures["restart_error_ps_n10"] == pytest.approx(60, abs=0.1)
    assert figures["div_delay_ps"] == pytest.approx(50, abs=0.1)
    for ratio in (10, 12, 14, 16):
        assert figures[f"count_errors_n{ratio}"] == 0
    assert figures["max_freq_ok_ghz"] == pytest.approx(max(mhz for _, mhz in RUNS) / 1000)


@pytest.mark.parametrize("failing, limit", [
    ({(12, 4200): 1, (10, 6000): 2}, 4.0),
    ({(12, 3000): 1, (16, 5000): 2}, 2.5),
])
def test_first_failing_frequency_either_order(tmp_path, monkeypatch, capsys, failing, limit):
    special = {run: {"rises": divided_rises(*run, skip_last=count)} for run, count in failing.items()}
    write_runs(tmp_path, special)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["max_freq_ok_ghz"] == pytest.approx(limit)
    for ratio in (10, 12, 14, 16):
        expected = sum(count for (other, _), count in failing.items() if other == ratio)
        assert figures[f"count_errors_n{ratio}"] == expected


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    (tmp_path / "divider_14_4200.txt").unlink()
    with pytest.raises(SystemExit, match="14, 4200"):
        run_main(tmp_path, monkeypatch, capsys)


def test_garbled_run_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    path = tmp_path / "divider_16_4000.txt"
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="fields"):
        run_main(tmp_path, monkeypatch, capsys)


def test_truncated_run_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    write_table(tmp_path / "divider_10_2500.txt", divider_table(10, 2500, stop=15e-9))
    with pytest.raises(ValueError, match="ends at"):
        run_main(tmp_path, monkeypatch, capsys)
