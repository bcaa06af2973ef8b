"""Switchover latency and output half-periods after ring strikes and a flipped PFD flop on loop A."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from isetwin.measure import crossings, read_table, switchover_periods

PERIOD = 250e-12
TOLERANCE = 10e-12
RUNS = {"flip": "switchover_flip.dat", "strike_peak": "switchover_peak.dat",
        "strike_null": "switchover_null.dat"}
COLUMNS = ["time", "v(clk_out)", "v(xip.clk_a)", "v(xip.clkb_a)", "v(xip.clk_b)",
           "v(xip.clkb_b)", "v(sel)", "v(pol)"]


def clock_of(data, loop, inverted):
    return data[f"v(xip.clk{'b' if inverted else ''}_{loop})"]


def path_delay(t, out, clock, before, level):
    """Median delay from the selected clock's rising edges to the output's, ahead of the fault."""
    out_edges = crossings(t, out, level, "rise")
    clock_edges = crossings(t, clock, level, "rise")
    out_edges = out_edges[(out_edges < before) & (out_edges > clock_edges[0])]
    if out_edges.size < 2:
        raise ValueError("fewer than two output edges before the fault")
    previous = np.searchsorted(clock_edges, out_edges) - 1
    return float(np.median(out_edges - clock_edges[previous]))


def run_figures(data, t_fault, vdd):
    """Periods to the healthy loop, and the half-period range after the fault's own, in % of T."""
    t = data["time"]
    level = vdd / 2
    out = data["v(clk_out)"]
    if t[-1] < t_fault + 8 * PERIOD:
        raise ValueError(f"run ends at {t[-1]:.4g} s, too soon after the fault at {t_fault:.4g} s")

    pol_before = np.interp(t_fault, t, data["v(pol)"]) > level
    delay = path_delay(t, out, clock_of(data, "a", pol_before), t_fault, level)

    switched = data["v(sel)"][-1] > level
    if switched:
        healthy = clock_of(data, "b", data["v(pol)"][-1] > level)
        shifted = np.interp(t - delay, t, healthy)
        aligned = switchover_periods(t, out, shifted, t_fault, PERIOD, level, TOLERANCE)

        # A strike can move A onto B, and the output then lines up with B before the handover.
        # Every output edge after sel has moved comes through B, so that edge bounds it too.
        t_sel = crossings(t, data["v(sel)"], level, "rise")[-1]
        rises = crossings(t, out, level, "rise")
        by_sel = (rises[rises > t_sel][0] - t_fault) / PERIOD
    else:
        # no handover in the run: report the whole span after the fault, which fails the row
        aligned = by_sel = (t[-1] - t_fault) / PERIOD
    periods = max(aligned, by_sel)

    # The fault reaches the output one path delay later, and the half-period it lands in is its own.
    edges = crossings(t, out, level, "both")
    after = edges[edges > t_fault + delay]
    halves = np.diff(after)
    if halves.size < 4:
        raise ValueError("fewer than four output half-periods after the fault")
    return {
        "periods": periods,
        "aligned_periods": aligned,
        "sel_periods": by_sel,
        "half_min_pct": 100 * halves.min() / PERIOD,
        "half_max_pct": 100 * halves.max() / PERIOD,
        "switched": int(switched),
        "delay_ps": 1e12 * delay,
    }


def fault_times(log):
    """Strike times that the deck read off its clean run, and CPU seconds of each run."""
    text = log.read_text(errors="replace")
    strikes = re.search(r"strike times (\S+) (\S+)", text)
    if not strikes:
        raise ValueError(f"{log}: no strike times")
    cpu = dict(re.findall(r"run (\w+)\s*\n\s*Total analysis time \(seconds\) = (\S+)", text))
    return float(strikes.group(1)), float(strikes.group(2)), cpu


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    t_flip = float(sys.argv[1])
    t_peak, t_null, cpu = fault_times(folder / "run.log")
    times = {"flip": t_flip, "strike_peak": t_peak, "strike_null": t_null}

    results = {}
    for run, name in RUNS.items():
        data = read_table(folder / name, need=COLUMNS)
        results[run] = run_figures(data, times[run], vdd)

    flip = results["flip"]
    strikes = [results["strike_peak"], results["strike_null"]]
    figures = {
        "strike_periods": max(run["periods"] for run in strikes),
        "strike_half_min_pct": min(run["half_min_pct"] for run in strikes),
        "strike_half_max_pct": max(run["half_max_pct"] for run in strikes),
        "flip_periods": flip["periods"],
        "flip_half_min_pct": flip["half_min_pct"],
        "flip_half_max_pct": flip["half_max_pct"],
    }
    for run, values in results.items():
        figures[f"{run}_switched"] = values["switched"]
        figures[f"{run}_aligned_periods"] = values["aligned_periods"]
        figures[f"{run}_sel_periods"] = values["sel_periods"]
        figures[f"{run}_path_delay_ps"] = values["delay_ps"]
        if run in cpu:
            figures[f"{run}_cpu_s"] = float(cpu[run])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
