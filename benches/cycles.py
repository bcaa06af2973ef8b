"""Count, pump-charge sign, power, static phase and spur of the whole-IP ten-cycle run."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from isetwin.measure import crossings, cycle_counts, phase_errors, read_table, tone_amplitude

N = 16
CYCLES = 10
LAST = 5
C1 = 12e-12
C2 = 0.3e-12

# Pump activity lies within a few hundred ps of each reference edge, so the charge of one
# comparison is read from the filter between points half a nanosecond either side of it.
WINDOW = 0.5e-9

# Below this error the PFD offset (about 1.4 ps) sets the sign, so the cycle is not judged.
DEAD_BAND = 2e-12

COLUMNS = [
    "time", "v(xip.ref_a)", "v(xip.div_a)", "v(xip.clk_a)", "v(xip.ref_b)", "v(xip.div_b)",
    "v(xip.clk_b)", "v(xip.xa.vctrl)", "v(xip.xa.xfilter.zero)", "v(xip.xb.vctrl)",
    "v(xip.xb.xfilter.zero)", "v(sel)", "i(vdd)", "v(pclk)", "v(pctrl)",
]


def sample(t, v, when):
    return np.interp(when, t, v)


def pump_charges(t, vctrl, zero, edges, cscale):
    """Net charge into the filter around each reference edge, from its two capacitors."""
    before, after = edges - WINDOW, edges + WINDOW
    zero_step = sample(t, zero, after) - sample(t, zero, before)
    vctrl_step = sample(t, vctrl, after) - sample(t, vctrl, before)
    return cscale * (C1 * zero_step + C2 * vctrl_step)


def loop_figures(data, loop, vdd, cscale):
    t = data["time"]
    ref, div = data[f"v(xip.ref_{loop})"], data[f"v(xip.div_{loop})"]
    edges, errors = phase_errors(t, ref, div, vdd / 2)
    edges, errors = edges[: CYCLES + 1], errors[: CYCLES + 1]
    if edges.size < CYCLES + 1:
        raise ValueError(f"loop {loop}: {edges.size} compared edges, need {CYCLES + 1}")
    if edges[-1] + WINDOW > t[-1]:
        raise ValueError(f"loop {loop}: run ends inside the last comparison")

    charges = pump_charges(
        t, data[f"v(xip.x{loop}.vctrl)"], data[f"v(xip.x{loop}.xfilter.zero)"], edges, cscale
    )
    judged = np.abs(errors) > DEAD_BAND
    wrong = judged & (np.sign(charges) != np.sign(errors))

    div_edges = crossings(t, div, vdd / 2, "rise")
    div_edges = div_edges[div_edges >= edges[0] - 1e-9]
    counts = cycle_counts(crossings(t, data[f"v(xip.clk_{loop})"], vdd / 2, "rise"), div_edges)
    if counts.size < CYCLES:
        raise ValueError(f"loop {loop}: {counts.size} divided cycles, need {CYCLES}")

    return edges, errors, charges, {
        "count_errors": int(np.count_nonzero(counts != N)),
        "wrong_sign": int(np.count_nonzero(wrong)),
        "judged": int(np.count_nonzero(judged)),
    }


def kvco(t, clk, vctrl, vdd):
    """Probe ring gain from its frequency on either side of the Vctrl step halfway through."""
    half = t[-1] / 2
    rises = crossings(t, clk, vdd / 2, "rise")
    low = rises[(rises > 0.5 * half) & (rises < half)]
    high = rises[rises > 1.5 * half]
    if low.size < 3 or high.size < 3:
        raise ValueError("probe ring has too few edges on one side of its step")
    f_low = (low.size - 1) / (low[-1] - low[0])
    f_high = (high.size - 1) / (high[-1] - high[0])
    v_low = np.mean(sample(t, vctrl, low))
    v_high = np.mean(sample(t, vctrl, high))
    return (f_high - f_low) / (v_high - v_low)


def figures(data, vdd, cscale, t_stop):
    t = data["time"]
    if t[-1] < 0.999 * t_stop:
        raise ValueError(f"run ended at {t[-1]:.4g} s, before {t_stop:.4g} s")

    results = {}
    edges_a, errors_a, _, loop_a = loop_figures(data, "a", vdd, cscale)
    _, _, _, loop_b = loop_figures(data, "b", vdd, cscale)
    for name in loop_a:
        results[name] = loop_a[name] + loop_b[name]

    sel = data["v(sel)"]
    inside = t >= edges_a[0]
    results["switchovers"] = crossings(t[inside], sel[inside], vdd / 2, "both").size

    # supply power over whole reference cycles from the first comparison
    span = (t >= edges_a[0]) & (t <= edges_a[CYCLES])
    energy = np.trapezoid(-vdd * data["i(vdd)"][span], t[span])
    results["power_mw"] = 1e3 * energy / (t[span][-1] - t[span][0])

    results["static_phase_ps"] = 1e12 * abs(np.mean(errors_a[-LAST:]))
    results["static_phase_signed_ps"] = 1e12 * np.mean(errors_a[-LAST:])
    results["initial_phase_ps"] = 1e12 * errors_a[0]

    gain = kvco(t, data["v(pclk)"], data["v(pctrl)"], vdd)
    results["kvco_ghz_v"] = gain / 1e9
    f_ref = 1.0 / np.median(np.diff(edges_a))
    last = (t >= edges_a[CYCLES - LAST]) & (t <= edges_a[CYCLES])
    ripple = tone_amplitude(t[last], data["v(xip.xa.vctrl)"][last], f_ref)
    results["vctrl_ripple_uv"] = 1e6 * ripple
    results["spur_dbc"] = 20 * np.log10(gain * ripple / (2 * f_ref))
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cscale = float(os.environ.get("SIGNOFF_CSCALE", "1"))
    data = read_table(folder / "cycles.dat", need=COLUMNS)
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m benches.cycles T_STOP (the deck's .tran stop time, so a run cut short fails)")
    t_stop = float(sys.argv[1])
    results = figures(data, vdd, cscale, t_stop)
    log = (folder / "run.log").read_text(errors="replace")
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    if cpu:
        results["cpu_s"] = float(cpu.group(1))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
