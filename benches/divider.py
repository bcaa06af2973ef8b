"""Count and restart figures of the divider bench, from the tables the deck writes."""

import os
import re
from pathlib import Path

import numpy as np

from isetwin.measure import crossings, read_table

REFERENCE_PERIOD = 4e-9
COLUMNS = ["time", "v(clk)", "v(ref)", "v(half)", "v(div)"]


def check_case(table, ratio, frequency, level):
    """Count errors and restart timing of one run, divided clock against input clock."""
    t = table["time"]
    clock_period = 1.0 / frequency

    # ngspice can stop a run early without an error, so the table must reach the deck's stop time.
    stop = 4.5e-9 + (4 * ratio + 4) * clock_period
    if t[-1] < stop - clock_period:
        raise ValueError(f"run for N = {ratio} at {frequency / 1e9:g} GHz ends at {t[-1] * 1e9:.2f} ns")

    ref_edges = crossings(t, table["v(ref)"], level)
    if ref_edges.size < 2:
        raise ValueError("fewer than two reference edges")
    release = ref_edges[1]

    div_edges = crossings(t, table["v(div)"], level)
    div_edges = div_edges[div_edges > release]
    expected = int((t[-1] - release) / (ratio * clock_period))
    if div_edges.size == 0:
        return expected, None

    # The first edge must land within two clock periods of one divided period.
    errors = 0
    first = div_edges[0] - release
    if abs(first - ratio * clock_period) > 2 * clock_period:
        errors += 1
    counts = np.diff(div_edges) / clock_period
    errors += int(np.sum(np.abs(counts - ratio) > 0.3))
    errors += max(0, expected - div_edges.size)
    return errors, first


def divider_delay(table, level):
    """Clock rising edge to the div rising edge that it causes, on the last div edge."""
    t = table["time"]
    clock = crossings(t, table["v(clk)"], level)
    half_falls = crossings(t, table["v(half)"], level, "fall")
    div_edge = crossings(t, table["v(div)"], level)[-1]
    half_fall = half_falls[half_falls < div_edge][-1]
    clock_edge = clock[clock < half_fall][-1]
    return div_edge - clock_edge


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    level = 0.5 * float(os.environ["SIGNOFF_VDD"])
    cases = []
    for path in sorted(folder.glob("divider_*_*.txt")):
        match = re.fullmatch(r"divider_(\d+)_(\d+)\.txt", path.name)
        if match:
            cases.append((int(match[1]), int(match[2]) * 1e6, read_table(path, need=COLUMNS)))
    have = {(ratio, round(frequency / 1e6)) for ratio, frequency, _ in cases}
    need = {(ratio, mhz) for ratio in (10, 12, 14, 16) for mhz in (ratio * 250, 4200)}
    if need - have:
        raise SystemExit(f"divider runs missing in {folder}: {sorted(need - have)}")

    errors_by_ratio = {}
    errors_by_frequency = {}
    for ratio, frequency, table in cases:
        errors, first = check_case(table, ratio, frequency, level)
        errors_by_ratio[ratio] = errors_by_ratio.get(ratio, 0) + errors
        errors_by_frequency[frequency] = errors_by_frequency.get(frequency, 0) + errors
        locked = abs(frequency * REFERENCE_PERIOD - ratio) < 1e-6
        if locked and first is not None:
            print(f"restart_delay_ps_n{ratio} = {first * 1e12:.1f}")
            print(f"restart_error_ps_n{ratio} = {(first - REFERENCE_PERIOD) * 1e12:.1f}")
        if locked and ratio == 16:
            print(f"div_delay_ps = {divider_delay(table, level) * 1e12:.1f}")

    for ratio in sorted(errors_by_ratio):
        print(f"count_errors_n{ratio} = {errors_by_ratio[ratio]}")

    # highest frequency below which every run counted right
    good = 0.0
    for frequency in sorted(errors_by_frequency):
        if errors_by_frequency[frequency]:
            break
        good = frequency
    print(f"max_freq_ok_ghz = {good / 1e9:.2f}")


if __name__ == "__main__":
    main()
