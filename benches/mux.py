"""Half-periods and switch time of the mux bench, over the phase of loop B."""

import os
import re
from pathlib import Path

import numpy as np

from isetwin.measure import crossings, half_periods, read_table, switchover_periods

PERIOD = 250e-12
DIVIDED = 4e-9
FAULT = 1.2e-9
LEVEL = 0.35
TOLERANCE = 10e-12


def phases(run):
    deck = (run / "run.sp").read_text()
    found = re.search(r"compose phases values (.*)", deck)
    if not found:
        raise ValueError("phase list not found in the deck")
    return found.group(1).split()


def followed(table, time, loop):
    """The clock of a loop, true or complement, that pol picks at a given time."""
    pol = np.interp(time, table["time"], table["v(pol)"]) > LEVEL
    return f"v(clkb_{loop})" if pol else f"v(clk_{loop})"


def through_switch(table):
    t = table["time"]
    out = table["v(clk_out)"]
    level = LEVEL
    edges = crossings(t, out, level, "both")
    spans = half_periods(t, out, level)
    keep = edges[1:] > FAULT
    if not np.any(keep):
        raise ValueError("no output edge after the fault")

    # path delay from the clock followed before the fault, modulo one period
    before = followed(table, FAULT, "a")
    after = followed(table, t[-1], "b")
    out_edges = crossings(t, out, level, "rise")
    source = crossings(t, table[before], level, "rise")
    early = out_edges[(out_edges > 0.5e-9) & (out_edges < FAULT)]
    anchor = source[source > 0.3e-9][0]
    delay = np.median([(edge - anchor) % PERIOD for edge in early])
    shifted = np.interp(t - delay, t, table[after])

    # drop the last few ps, where an output edge may have its partner beyond the record
    inside = t <= t[-1] - 2 * TOLERANCE
    periods = switchover_periods(t[inside], out[inside], shifted[inside], FAULT, PERIOD, level, TOLERANCE)

    ctrl_edges = crossings(t, table["v(clk_ctrl)"], level, "both")
    ctrl = np.diff(ctrl_edges[ctrl_edges > 0.5e-9])
    return spans[keep].min(), spans[keep].max(), periods, ctrl.min() if ctrl.size else np.nan


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    shortest, longest, slowest, ctrl_shortest = [], [], [], []
    for index, phase in enumerate(phases(run)):
        table = read_table(run / f"mux_{index}.txt", need=["v(clk_out)", "v(clk_ctrl)"])
        low, high, periods, ctrl = through_switch(table)
        print(f"# phase {phase}: half-periods {low * 1e12:.1f} to {high * 1e12:.1f} ps, "
              f"switch {periods:.2f} periods")
        shortest.append(low)
        longest.append(high)
        slowest.append(periods)
        ctrl_shortest.append(ctrl)

    second = read_table(run / "mux_second.txt", need=["v(sel)", "v(hold_a)", "v(clk_ctrl)", "v(clk_a)"])
    ctrl_edges = crossings(second["time"], second["v(clk_ctrl)"], LEVEL, "both")
    ctrl_shortest.append(np.diff(ctrl_edges[ctrl_edges > 0.5e-9]).min())
    print(f"half_min_pct = {100 * min(shortest) / PERIOD:.1f}")
    print(f"half_max_pct = {100 * max(longest) / PERIOD:.1f}")
    print(f"switch_periods = {max(slowest):.2f}")
    print(f"div_half_min_pct = {100 * np.nanmin(ctrl_shortest) / DIVIDED:.1f}")

    # Scale to the clock's rail, because a sel that never rose would read as high against its own peak.
    rail = second["v(clk_a)"].max()
    print(f"second_fault_sel = {second['v(sel)'][-1] / rail:.2f}")
    print(f"second_fault_hold = {second['v(hold_a)'][-1] / rail:.2f}")


if __name__ == "__main__":
    main()
