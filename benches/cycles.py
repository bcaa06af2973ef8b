"""Whole IP started in lock at 4.0 GHz for ten reference cycles: count, pump sign, power, phase, spur."""

import sys
from dataclasses import replace

import numpy as np

from benches import wholeip
from isetwin.measure import (crossings, cycle_counts, cycle_period, paired_skew, period_error, phase_errors,
                             read_table, tone_amplitude)

N = wholeip.N
TREF = wholeip.TREF
CYCLES = 10
LAST = 5
C1 = 12e-12
C2 = 0.3e-12

# Pump activity lies within a few hundred ps of each reference edge, so the charge of one
# comparison is read from the filter between points half a nanosecond either side of it.
WINDOW = 0.5e-9

# Below this error the loop's zero-charge offset (within 1.2 ps at 0.30 V and up, offset deck)
# sets the sign, so the cycle is not judged.
DEAD_BAND = 2e-12

# Each loop must show this many cycles above the dead band, or the run proves no correction.
MIN_JUDGED = 5

# The divided clock starts this far behind the reference, inside the pulse detectors' threshold.
OFFSET = 20e-12

# Over whole reference cycles a locked loop's mean period is the reference period over N
# exactly, but for the change of its phase against the reference across the span. The lock row
# bounds that phase at 50 ps, so the ten cycles may move it by 100 ps, 0.25 % of their length.
LOCK_ERROR = 50e-12
PERIOD_TOLERANCE = 2 * LOCK_ERROR / (CYCLES * TREF)

# Detector flags, pump holds and freeze are sticky, so one raised after its clear is still high
# at the first comparison. Each counts once in the quiet figure, as does every move of sel.
FLAGS = ["v(upw_a)", "v(dnw_a)", "v(ckf_a)", "v(upw_b)", "v(dnw_b)", "v(ckf_b)"]
HOLDS = ["v(hold_a)", "v(hold_b)", "v(freeze)"]

# Maximum time step. The codes are searched at the same step, which takes out the coarse step's
# slower ring. The figures come from the loops' own edges, and the output's only from its mean
# period, which a coarse step's constant delay through the output path does not move. At fast the
# 3 ps run stalled with a time step too small, at its powered-up start and, with a smaller first
# step, again at 21.05 ns just after a reference edge, so fast keeps the 2 ps step that the
# whole-IP decks use.
STEPS = {"fast": 2e-12}
STEP = 3e-12

COLUMNS = [
    "time", "v(xip.ref_a)", "v(xip.div_a)", "v(xip.clk_a)", "v(xip.ref_b)", "v(xip.div_b)",
    "v(xip.clk_b)", "v(xip.xa.vctrl)", "v(xip.xa.xfilter.zero)", "v(xip.xb.vctrl)",
    "v(xip.xb.xfilter.zero)", "v(sel)", "i(vdd)", "v(clk_out)", *FLAGS, *HOLDS,
]


def sample(t, v, when):
    return np.interp(when, t, v)


def pump_charges(t, vctrl, zero, edges, cscale):
    """Net charge into the filter around each reference edge, from its two capacitors."""
    before, after = edges - WINDOW, edges + WINDOW
    zero_step = sample(t, zero, after) - sample(t, zero, before)
    vctrl_step = sample(t, vctrl, after) - sample(t, vctrl, before)
    return cscale * (C1 * zero_step + C2 * vctrl_step)


def loop_figures(data, loop, vdd, cscale, t_stop):
    t = data["time"]
    ref, div = data[f"v(xip.ref_{loop})"], data[f"v(xip.div_{loop})"]
    edges, errors = phase_errors(t, ref, div, vdd / 2, stop=t_stop)
    if edges.size < CYCLES + 1:
        raise ValueError(f"loop {loop}: {edges.size} compared edges, need {CYCLES + 1}")
    edges, errors = edges[: CYCLES + 1], errors[: CYCLES + 1]
    if edges[-1] + WINDOW > t[-1]:
        raise ValueError(f"loop {loop}: run ends inside the last comparison")

    charges = pump_charges(
        t, data[f"v(xip.x{loop}.vctrl)"], data[f"v(xip.x{loop}.xfilter.zero)"], edges, cscale
    )
    judged = np.abs(errors) > DEAD_BAND
    if np.count_nonzero(judged) < MIN_JUDGED:
        raise ValueError(
            f"loop {loop}: {np.count_nonzero(judged)} cycles above {DEAD_BAND * 1e12:g} ps, "
            f"need {MIN_JUDGED} to judge the correction"
        )
    wrong = judged & (np.sign(charges) != np.sign(errors))

    div_edges = crossings(t, div, vdd / 2, "rise")
    div_edges = div_edges[(div_edges >= edges[0] - TREF / 2) & (div_edges <= edges[-1] + TREF / 2)]
    counts = cycle_counts(crossings(t, data[f"v(xip.clk_{loop})"], vdd / 2, "rise"), div_edges)
    if counts.size < CYCLES:
        raise ValueError(f"loop {loop}: {counts.size} divided cycles, need {CYCLES}")
    counts = counts[:CYCLES]

    return edges, errors, {
        "count_errors": int(np.count_nonzero(counts != N)),
        "wrong_sign": int(np.count_nonzero(wrong)),
        "judged": int(np.count_nonzero(judged)),
    }


def raised(t, v, level):
    """Rising edges of a signal, and one more if it is already high at the start."""
    return crossings(t, v, level, "rise").size + int(v[0] > level)


def figures(data, vdd, cscale, t_stop, kvco):
    """Row figures of a run; kvco (Hz/V) of the loops' band turns Vctrl ripple into the spur."""
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise ValueError(f"missing columns {missing}")
    keep = data["time"] > wholeip.START_EDGES
    data = {name: values[keep] for name, values in data.items()}
    t = data["time"]
    results = {}
    edges_a, errors_a, loop_a = loop_figures(data, "a", vdd, cscale, t_stop)
    _, _, loop_b = loop_figures(data, "b", vdd, cscale, t_stop)
    for name in loop_a:
        results[name] = loop_a[name] + loop_b[name]

    # sel starts on A and every move of it counts from the start edges on, while the sticky
    # flags, holds and freeze count from the first comparison, well after their clears
    sel = data["v(sel)"]
    results["sel_moves"] = crossings(t, sel, vdd / 2, "both").size + int(sel[0] > vdd / 2)
    inside = t >= edges_a[0]
    results["flags"] = sum(raised(t[inside], data[name][inside], vdd / 2) for name in FLAGS)
    results["holds"] = sum(raised(t[inside], data[name][inside], vdd / 2) for name in HOLDS)
    results["switchovers"] = results["sel_moves"] + results["flags"] + results["holds"]

    # output period over the ten cycles, and the skew between the loops' divided edges
    reference = edges_a[[0, CYCLES]]
    out_period = cycle_period(crossings(t, data["v(clk_out)"], vdd / 2, "rise"), reference)
    ref_period = (reference[1] - reference[0]) / CYCLES
    error = period_error(out_period, ref_period / N, PERIOD_TOLERANCE, "clk_out")
    results["period_error_pct"] = 100 * error
    divided = [crossings(t, data[f"v(xip.div_{loop})"], vdd / 2, "rise") for loop in "ab"]
    divided = [edges[(edges > reference[0] - TREF / 2) & (edges < reference[1] + TREF / 2)] for edges in divided]
    results["div_skew_ps"] = 1e12 * np.max(np.abs(paired_skew(*divided, TREF / 2)))

    # supply power over whole reference cycles from the first comparison
    span = (t >= edges_a[0]) & (t <= edges_a[CYCLES])
    energy = np.trapezoid(-vdd * data["i(vdd)"][span], t[span])
    results["power_mw"] = 1e3 * energy / (t[span][-1] - t[span][0])

    results["static_phase_ps"] = 1e12 * abs(np.mean(errors_a[-LAST:]))
    results["static_phase_signed_ps"] = 1e12 * np.mean(errors_a[-LAST:])
    results["initial_phase_ps"] = 1e12 * errors_a[0]

    f_ref = 1.0 / np.median(np.diff(edges_a))
    last = (t >= edges_a[CYCLES - LAST]) & (t <= edges_a[CYCLES])
    ripple = tone_amplitude(t[last], data["v(xip.xa.vctrl)"][last], f_ref)
    results["vctrl_ripple_uv"] = 1e6 * ripple
    results["spur_dbc"] = 20 * np.log10(kvco * ripple / (2 * f_ref))
    return results


def deck(corner, codes, tshift, t_stop, step=None, name="cycles"):
    start = wholeip.TSTART
    lines = [f"* {name}: whole IP in lock at 4.0 GHz, band {codes.band}, pump code {codes.icp}"]
    lines += wholeip.includes(corner)
    lines += wholeip.supplies()
    lines += wholeip.reference(tshift)
    lines += wholeip.code_lines("a", codes.band, codes.icp)
    lines += wholeip.code_lines("b", codes.band, codes.icp)
    lines += wholeip.controls()
    lines += wholeip.instance()
    bias, _ = wholeip.bias_point(corner, codes.vctrl, codes.icp)
    lines += wholeip.start_in_lock(codes.vctrl, bias)
    step = step or corner.step
    lines += [wholeip.options(corner), f".tran {step:g} {t_stop:g} uic", ""]
    saved = " ".join(COLUMNS[1:] + ["v(pol)"])
    lines += wholeip.run_and_write(name, saved)
    return "\n".join(lines) + "\n"


def edge_shift(first, second, vdd, start=0.5e-9):
    """Largest shift of any clock edge between two runs of the same deck."""
    worst = 0.0
    for name in STEP_CHECK:
        edges = [crossings(data["time"], data[name], vdd / 2, "both") for data in (first, second)]
        edges = [times[times > start] for times in edges]
        if edges[0].size != edges[1].size or edges[0].size == 0:
            raise ValueError(f"{name}: {edges[0].size} edges against {edges[1].size}")
        worst = max(worst, float(np.max(np.abs(edges[0] - edges[1]))))
    return worst


STEP_CHECK = ["v(xip.clk_a)", "v(xip.clk_b)", "v(xip.div_a)", "v(xip.div_b)", "v(clk_out)"]


def main():
    corner = wholeip.Corner.from_environment()
    corner = replace(corner, max_step=STEPS.get(corner.name, STEP))
    codes, setup_cpu = wholeip.pick_codes(corner)

    # The first reference edge restarts the dividers, and the later ones are shifted so that
    # the first divided edge lands OFFSET behind its reference edge.
    tshift = codes.divider_delay - OFFSET
    results = {
        "band": codes.band,
        "vctrl_v": codes.vctrl,
        "icp_code": codes.icp,
        "kvco_ghz_v": codes.kvco / 1e9,
        "divider_delay_ps": codes.divider_delay * 1e12,
        "setup_cpu_s": setup_cpu,
    }

    # The step check runs the deck's first divided cycle at 1 ps and at the bench's own step.
    if sys.argv[1:] == ["--step-check"]:
        t_stop = wholeip.TSTART + TREF + 1e-9
        runs = {}
        for step in (1e-12, corner.step):
            name = f"step{step * 1e12:.0f}ps"
            results[f"{name}_cpu_s"], _ = wholeip.run_started(
                corner, name,
                lambda vctrl: deck(corner, replace(codes, vctrl=vctrl), tshift, t_stop, step, name),
                codes.vctrl,
            )
            runs[name] = read_table(corner.folder / f"{name}.dat", need=STEP_CHECK)
        results["step_edge_shift_ps"] = 1e12 * edge_shift(*runs.values(), corner.vdd)
    elif sys.argv[1:]:
        raise SystemExit("usage: python3 -m benches.cycles [--step-check]")
    else:
        t_stop = wholeip.TSTART + (CYCLES + 1) * TREF + tshift + 0.6e-9
        results["cpu_s"], results["vctrl_v"] = wholeip.run_started(
            corner, "cycles",
            lambda vctrl: deck(corner, replace(codes, vctrl=vctrl), tshift, t_stop),
            codes.vctrl,
        )
        data = read_table(corner.folder / "cycles.dat", need=COLUMNS)
        results.update(figures(data, corner.vdd, corner.cscale, t_stop, codes.kvco))

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
