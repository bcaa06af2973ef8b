"""Whole IP in lock at 4.0 GHz on loop A: ring strikes and a flipped PFD flop, then the handover to B."""

import sys
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import replace
from functools import partial

import numpy as np

from benches import wholeip
from isetwin import characterise, stimulus
from isetwin.measure import crossings, mean_period, open_span, period_error, read_table, switchover_periods

PERIOD = wholeip.TREF / wholeip.N
TOLERANCE = 10e-12

# The output's mean period before the fault must be TREF/N within 0.2 %. Inside a reference
# cycle a locked loop's period moves only with the Vctrl ripple (under 0.01 % at the cycles
# bench's spur), and the PFDs make no comparison before the fault, so the rest is left for the
# start Vctrl and the edges' interpolation.
PERIOD_TOLERANCE = 2e-3
LEAST_PERIODS = 4
T_FLIP = 2.6e-9
# The handover waits for the next edge of the healthy clock, so the row depends on where in the
# output period the flip lands. We flip at four phases a quarter period apart and keep the worst.
FLIP_OFFSETS = (0.0, 62.5e-12, 125e-12, 187.5e-12)
AFTER = 2.0e-9
TAU = 15e-12
CHARGE = 5e-15

# The flip run is clean up to the flip, so the strike times are read from its ring node r1p
# in this span before it.
STRIKE_SEARCH = 2.1e-9

# Pushing the low node r1n up at r1p's null closes the pair's gap as pulling r1p down does, and is
# caught by the slower common-mode path of the strike sensor, so it is run as a case of its own.
STRIKES = {
    "strike_peak_down": ("peak", 1, "r1p"),
    "strike_peak_up": ("peak", -1, "r1p"),
    "strike_null_down": ("null", 1, "r1p"),
    "strike_null_up": ("null", -1, "r1p"),
    "strike_null_up_r1n": ("null", -1, "r1n"),
}
COLUMNS = ["time", "v(clk_out)", "v(xip.clk_a)", "v(xip.clkb_a)", "v(xip.clk_b)",
           "v(xip.clkb_b)", "v(sel)", "v(pol)"]
SAVED = COLUMNS[1:] + ["v(hold_a)", "v(hold_b)", "v(freeze)", "v(ckf_a)", "v(upw_a)", "v(dnw_a)",
                       "v(xip.xa.r1p)", "v(xip.xa.r1n)"]


def clock_of(data, loop, inverted):
    return data[f"v(xip.clk{'b' if inverted else ''}_{loop})"]


def path_delay(t, out, clock, before, level):
    """Median delay from the selected clock's rising edges to the output's, ahead of the fault."""
    out_edges = crossings(t, out, level, "rise")
    clock_edges = crossings(t, clock, level, "rise")
    if clock_edges.size == 0:
        raise ValueError("the selected clock has no edge")
    out_edges = out_edges[(out_edges < before) & (out_edges > clock_edges[0])]
    if out_edges.size < 2:
        raise ValueError("fewer than two output edges before the fault")
    previous = np.searchsorted(clock_edges, out_edges) - 1
    return float(np.median(out_edges - clock_edges[previous]))


def run_figures(data, t_fault, t_stop, vdd):
    """Periods to the healthy loop, and the half-period range after the fault's own, in % of T."""
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise ValueError(f"missing columns {missing}")
    keep = data["time"] > wholeip.START_EDGES
    data = {name: values[keep] for name, values in data.items()}
    t = data["time"]
    level = vdd / 2
    out = data["v(clk_out)"]
    if t_stop < t_fault + 8 * PERIOD:
        raise ValueError(f"stop at {t_stop:.4g} s leaves under 8 periods after the fault")
    if t[-1] < t_stop - 1e-3 * PERIOD:
        raise ValueError(f"run ended at {t[-1]:.4g} s, before its stop at {t_stop:.4g} s")

    pol_before = np.interp(t_fault, t, data["v(pol)"]) > level
    delay = path_delay(t, out, clock_of(data, "a", pol_before), t_fault, level)
    before = mean_period(crossings(t, out, level, "rise"), t[0], t_fault, LEAST_PERIODS)
    error = period_error(before, PERIOD, PERIOD_TOLERANCE, "output before the fault")

    switched = data["v(sel)"][-1] > level
    if switched:
        healthy = clock_of(data, "b", data["v(pol)"][-1] > level)
        shifted = np.interp(t - delay, t, healthy)
        aligned = switchover_periods(t, out, shifted, t_fault, PERIOD, level, TOLERANCE)

        # A strike can move A onto B, and the output then lines up with B before the handover.
        # Every output edge after sel has moved comes through B, so that edge bounds it too.
        t_sel = crossings(t, data["v(sel)"], level, "rise")[-1]
        rises = crossings(t, out, level, "rise")
        later = rises[rises > t_sel]
        if later.size == 0:
            raise ValueError("no output edge after the handover")
        by_sel = (later[0] - t_fault) / PERIOD
    else:
        # no handover in the run: report the whole span after the fault, which fails the row
        aligned = by_sel = (t[-1] - t_fault) / PERIOD
    periods = max(aligned, by_sel)

    # The fault reaches the output one path delay later, and the half-period it lands in is its own.
    # An output that stops fails, and its open last half-period counts towards the longest.
    edges = crossings(t, out, level, "both")
    halves = np.diff(edges[edges > t_fault + delay])
    if halves.size < 4:
        raise ValueError("fewer than four output half-periods after the fault")
    last = open_span(edges, t_stop, PERIOD)
    return {
        "periods": periods,
        "aligned_periods": aligned,
        "sel_periods": by_sel,
        "half_min_pct": 100 * halves.min() / PERIOD,
        "half_max_pct": 100 * max(halves.max(), last) / PERIOD,
        "switched": int(switched),
        "delay_ps": 1e12 * delay,
        "period_error_pct": 100 * error,
    }


def combine(results):
    """Row figures: the worst strike over every strike run, and the worst flip over every flip run."""
    strikes = [values for run, values in results.items() if run.startswith("strike")]
    flips = [values for run, values in results.items() if run.startswith("flip")]
    if not strikes or not flips:
        raise ValueError(f"need a flip and a strike run at least, have {sorted(results)}")
    figures = {
        "strike_periods": max(run["periods"] for run in strikes),
        "strike_half_min_pct": min(run["half_min_pct"] for run in strikes),
        "strike_half_max_pct": max(run["half_max_pct"] for run in strikes),
        "flip_periods": max(run["periods"] for run in flips),
        "flip_half_min_pct": min(run["half_min_pct"] for run in flips),
        "flip_half_max_pct": max(run["half_max_pct"] for run in flips),
    }
    for run, values in results.items():
        for name in ("periods", "half_min_pct", "half_max_pct", "switched", "delay_ps", "period_error_pct"):
            figures[f"{run}_{name}"] = values[name]
    return figures


def strike_times(data):
    """Impulse-sensitivity peak (rising crossing of r1p over r1n) and null (r1p at its plateau)."""
    t = data["time"]
    difference = data["v(xip.xa.r1p)"] - data["v(xip.xa.r1n)"]
    window = (t >= STRIKE_SEARCH) & (t < T_FLIP)
    rises = crossings(t[window], difference[window], 0.0, "rise")
    falls = crossings(t[window], difference[window], 0.0, "fall")
    if rises.size == 0 or not np.any(falls > rises[0]):
        raise ValueError("ring node r1p does not swing before the flip")
    peak = rises[0]
    null = 0.5 * (peak + falls[falls > peak][0])
    return {"peak": peak, "null": null}


def fault_source(node_from, node_to, charge, start):
    """5 fC with a 1 ps rise and a 15 ps decay, as vertices that carry the charge at any step."""
    return f"I{{name}} {node_from} {node_to} {stimulus.strike_pwl(charge, start, tau=TAU)}"


def deck(corner, codes, name, fault, t_stop, step=None):
    lines = [f"* {name}: whole IP in lock at 4.0 GHz on loop A, band {codes.band}, pump code {codes.icp}"]
    lines += wholeip.includes(corner)
    lines += wholeip.supplies()
    lines += wholeip.reference()
    lines += wholeip.code_lines("a", codes.band, codes.icp)
    lines += wholeip.code_lines("b", codes.band, codes.icp)
    lines += wholeip.controls()
    lines += wholeip.instance()
    lines += [fault.replace("{name}", "fault"), ""]
    bias, _ = wholeip.bias_point(corner, codes.vctrl, codes.icp, f"{name}_bias")
    lines += wholeip.start_in_lock(codes.vctrl, b_ahead=True, bias=bias)
    step = step or corner.step
    lines += [wholeip.options(corner), f".tran {step:g} {t_stop:g} uic", ""]
    saved = " ".join(SAVED)
    lines += wholeip.run_and_write(name, saved)
    return "\n".join(lines) + "\n"


def main():
    corner = wholeip.Corner.from_environment()
    codes, setup_cpu = wholeip.pick_codes(corner)
    results, cpu = {}, {}

    def run_fault(run, source, start):
        t_stop = start + AFTER
        spent, _ = wholeip.run_started(
            corner, run,
            lambda vctrl: deck(corner, replace(codes, vctrl=vctrl), run, source, t_stop), codes.vctrl
        )
        data = read_table(corner.folder / f"{run}.dat", need=SAVED)
        return spent, run_figures(data, start, t_stop, corner.vdd), data

    # The flip pushes the UP flop's state node of loop A's PFD up. The runs are independent, so
    # they go side by side, but the strike times come from the first flip run.
    flips = {}
    for offset in FLIP_OFFSETS:
        start = T_FLIP + offset
        flips[f"flip{round(offset * 1e12)}"] = partial(
            run_fault, f"flip{round(offset * 1e12)}", fault_source("0", "xip.xa.xpfd.qup", CHARGE, start), start)
    first = next(iter(flips))
    times = {}

    def first_flip():
        found = flips[first]()
        times.update(strike_times(found[2]))
        return found

    # A positive sign pulls the ring node down, a negative one pushes it up.
    def strike_run(run, timing, sign, node):
        start = times[timing]
        ends = (f"xip.xa.{node}", "0") if sign > 0 else ("0", f"xip.xa.{node}")
        return run_fault(run, fault_source(*ends, CHARGE, start), start)

    with ThreadPoolExecutor(max_workers=characterise.WORKERS) as pool:
        futures = {first: pool.submit(first_flip)}
        futures.update({run: pool.submit(call) for run, call in flips.items() if run != first})
        wait([futures[first]])
        if futures[first].exception() is None:
            futures.update({run: pool.submit(strike_run, run, *case) for run, case in STRIKES.items()})
        wait(futures.values())
    for run, future in futures.items():
        if future.exception() is not None:
            raise future.exception()
        cpu[run], results[run], _ = future.result()

    figures = combine(results)
    figures.update({
        "band": codes.band,
        "vctrl_v": codes.vctrl,
        "icp_code": codes.icp,
        "strike_peak_ns": times["peak"] * 1e9,
        "strike_null_ns": times["null"] * 1e9,
        "setup_cpu_s": setup_cpu,
        "flip_cpu_s": sum(value for run, value in cpu.items() if run.startswith("flip")),
        "cpu_s": sum(cpu.values()),
    })
    for run, value in cpu.items():
        figures[f"{run}_cpu_s"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
