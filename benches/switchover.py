"""Whole IP in lock at 4.0 GHz on loop A: ring strikes and a flipped PFD flop, then the handover to B."""

import sys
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

# A run stops this many periods after its fault. The slowest handover seen (3.08 periods, flip at
# slow) then still has two aligned output edges and a period to spare before the stop.
AFTER_PERIODS = 6
AFTER = AFTER_PERIODS * PERIOD
TAU = 15e-12
CHARGE = 5e-15

# Each vertex of a fault's PWL is a breakpoint, after which ngspice cuts its step tenfold, so the
# tail has a vertex every 3 ps as in the flip deck instead of every 1 ps. The vertices still carry
# exactly the charge.
FAULT_STEP = 3e-12

# The rings run within 0.3 % of their period from 0.5 ns on, but the start holds the clock
# detector's flag set until 1.07 ns (slow), so the flags are cleared until 1.3 ns and both loops
# armed at 1.4 ns. Faults come from 1.7 ns on, and the clean runs check that no flag rises after
# the clear.
CLEAR_UNTIL = 1.3e-9
ARM_AT = 1.4e-9
FAULTS_FROM = 1.7e-9

# The probes stop once both strike times and two rising edges of A lie behind them.
PROBE_PERIODS = 2.25

# The handover waits for an edge of the healthy clock, so the flip's figure depends on where in
# the ring's period it lands. The flip deck (benches/flip.py, make flip) sweeps eight phases in
# half a period, both flops and both directions, at each corner. Its worst cases sat at the ends
# of that sweep, 7.4 ps after the healthy clock's rising edge at tt and fast and 116.8 ps after it
# at slow, where the request just misses a sample. The whole-IP flips go at those two phases, as
# fractions of a period after a rising edge of clk_a, which B shares at the loops' own phase. The
# first of a corner's pair is its sweep's worst, and the runs at the phase spread go there too.
FLIP_PHASES = {"tt": (0.03, 0.47), "slow": (0.47, 0.03), "fast": (0.03, 0.47)}

# Two loops locked to one reference sit apart by their static phase errors. We take one loop's
# static phase (cycles bench: 0.2 / 3.0 / 1.5 ps at tt / slow / fast) plus its pump's UP/DN
# mismatch over the PFD reset pulse (0.14 / 2.0 / 0.06 % of 43.9 / 58.7 / 34.7 ps, pump and model
# benches), all schematic, and run the flips with B that far ahead of A and behind it.
SPREAD = {"tt": 0.3e-12, "slow": 4.2e-12, "fast": 1.5e-12}

# B's lag follows the low side of its held stages by about -0.053 ps/mV near zero at slow (-0.11 at
# fast), and bends away from a line further out (-5.20 and +3.65 ps at +79 and -79 mV, slow). Two
# clean runs start B at the slow slope's shift for the spread, ahead and behind, and each fault run
# at the spread scales its side's probe through zero, where both rings start alike.
LAG_PER_VOLT = -0.053e-12 / 1e-3

# Every run must hold B this close to its aim before the fault, or it is not the case it names.
LAG_TOLERANCE = 0.2
LAG_FLOOR = 0.2e-12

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
FLAGS = ["v(hold_a)", "v(hold_b)", "v(freeze)", "v(ckf_a)", "v(upw_a)", "v(dnw_a)", "v(ckf_b)", "v(upw_b)",
         "v(dnw_b)"]
SAVED = COLUMNS[1:] + FLAGS + ["v(xip.xa.r1p)", "v(xip.xa.r1n)"]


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
    if t_stop < t_fault + AFTER_PERIODS * PERIOD - 1e-15:
        raise ValueError(f"stop at {t_stop:.4g} s leaves under {AFTER_PERIODS} periods after the fault")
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
    window = (t >= FAULTS_FROM) & (t < FAULTS_FROM + 2 * PERIOD)
    rises = crossings(t[window], difference[window], 0.0, "rise")
    falls = crossings(t[window], difference[window], 0.0, "fall")
    if rises.size == 0 or not np.any(falls > rises[0]):
        raise ValueError("ring node r1p does not swing after the arm")
    peak = rises[0]
    null = 0.5 * (peak + falls[falls > peak][0])
    return {"peak": peak, "null": null}


def quiet_after_clear(data, level):
    """Names of the flags, holds and freeze that rise after the clear in a run with no fault."""
    after = data["time"] > CLEAR_UNTIL + wholeip.TEDGE
    return [name for name in FLAGS if np.any(data[name][after] > level)]


def flip_times(data, level, phases):
    """Flip times at the given fractions of a period after loop A's first rising edge from FAULTS_FROM."""
    rises = crossings(data["time"], data["v(xip.clk_a)"], level, "rise")
    rises = rises[rises >= FAULTS_FROM]
    if rises.size < 2:
        raise ValueError("loop A has under two rising edges after the arm")
    period = rises[1] - rises[0]
    return [rises[0] + phase * period for phase in phases]


def b_lag(data, level, before, span=0.5e-9):
    """Median lag of loop B's rising edges behind loop A's nearest ones over span before a time."""
    t = data["time"]
    a = crossings(t, data["v(xip.clk_a)"], level, "rise")
    b = crossings(t, data["v(xip.clk_b)"], level, "rise")
    # A run that stops at the time can hold an edge of B whose partner in A comes after the stop,
    # so the span then ends a quarter period early.
    end = min(before, t[-1] - PERIOD / 4)
    inside = np.count_nonzero((a >= end - span) & (a < end))
    b = b[(b >= end - span) & (b < end)]
    if inside < 2 or b.size < 2:
        raise ValueError(f"{inside} edges of A and {b.size} of B in the {span * 1e9:g} ns before {end:.4g} s")

    # B's first edge in the span can have its partner just before it, so every edge of A is a candidate
    nearest = a[np.abs(a[None, :] - b[:, None]).argmin(axis=1)]
    lags = b - nearest
    if np.max(np.abs(lags)) > PERIOD / 4:
        raise ValueError(f"loop B sits {1e12 * np.max(np.abs(lags)):.1f} ps from A, not beside it")
    return float(np.median(lags))


def fault_source(node_from, node_to, charge, start):
    """5 fC with a 1 ps rise and a 15 ps decay, as vertices that carry the charge at any step."""
    return f"I{{name}} {node_from} {node_to} {stimulus.strike_pwl(charge, start, tau=TAU, step=FAULT_STEP)}"


def deck(corner, codes, name, fault, t_stop, b_shift=0.0, step=None):
    lines = [f"* {name}: whole IP in lock at 4.0 GHz on loop A, band {codes.band}, pump code {codes.icp}"]
    lines += wholeip.includes(corner)
    lines += wholeip.supplies()
    lines += wholeip.reference()
    lines += wholeip.code_lines("a", codes.band, codes.icp)
    lines += wholeip.code_lines("b", codes.band, codes.icp)
    lines += wholeip.controls(clear_until=CLEAR_UNTIL, arm_at=ARM_AT)
    lines += wholeip.instance()
    if fault:
        lines += [fault.replace("{name}", "fault"), ""]
    bias, _ = wholeip.bias_point(corner, codes.vctrl, codes.icp, f"{name}_bias")
    lines += wholeip.start_in_lock(codes.vctrl, bias, b_shift)
    step = step or corner.step
    lines += [wholeip.options(corner), f".tran {step:g} {t_stop:g} uic", ""]
    saved = " ".join(SAVED)
    lines += wholeip.run_and_write(name, saved)
    return "\n".join(lines) + "\n"


def main():
    corner = wholeip.Corner.from_environment()
    if corner.name not in SPREAD or corner.name not in FLIP_PHASES:
        raise SystemExit(f"no phase spread or flip phases for corner {corner.name}")
    codes, setup_cpu = wholeip.pick_codes(corner)
    level = corner.vdd / 2
    results, cpu, lags = {}, {}, {}

    def run(name, fault, t_stop, b_shift=0.0):
        spent, _ = wholeip.run_started(
            corner, name,
            lambda vctrl: deck(corner, replace(codes, vctrl=vctrl), name, fault, t_stop, b_shift), codes.vctrl
        )
        return spent, read_table(corner.folder / f"{name}.dat", need=SAVED)

    def run_fault(name, source, start, b_shift=0.0):
        spent, data = run(name, source, start + AFTER, b_shift)
        lags[name] = b_lag(data, level, start)
        return spent, run_figures(data, start, start + AFTER, corner.vdd)

    # Two clean runs up to the faults, with B at about the spread either way. A's ring gives the
    # strike and flip times, and B's lag the shift that sets it at the spread.
    spread = SPREAD[corner.name]
    aims = {"": 0.0, "_ahead": -spread, "_behind": spread}
    probe_stop = FAULTS_FROM + PROBE_PERIODS * PERIOD
    probes = {side: f"probe{side}" for side in ("_ahead", "_behind")}
    clean = characterise.side_by_side(
        *[partial(run, name, None, probe_stop, aims[side] / LAG_PER_VOLT) for side, name in probes.items()])
    shifts = {"": 0.0}
    for (side, name), (spent, data) in zip(probes.items(), clean):
        cpu[name] = spent
        raised = quiet_after_clear(data, level)
        if raised:
            raise RuntimeError(f"{name}: {', '.join(raised)} rise after the clear with no fault")
        lags[name] = b_lag(data, level, probe_stop)
        if not 0.25 < lags[name] / aims[side] < 4:
            raise RuntimeError(f"{name}: B lags {1e12 * lags[name]:.2f} ps, aimed at {1e12 * aims[side]:.2f} ps")
        shifts[side] = aims[side] / LAG_PER_VOLT * aims[side] / lags[name]
    ring = clean[0][1]
    times = strike_times(ring)

    # A positive sign pulls the ring node down, a negative one pushes it up. The flip pushes the
    # UP flop's state node of loop A's PFD up.
    calls = {}
    for name, (timing, sign, node) in STRIKES.items():
        ends = (f"xip.xa.{node}", "0") if sign > 0 else ("0", f"xip.xa.{node}")
        calls[name] = (fault_source(*ends, CHARGE, times[timing]), times[timing], 0.0)
    phases = FLIP_PHASES[corner.name]
    for index, (phase, start) in enumerate(zip(phases, flip_times(ring, level, phases))):
        flip = fault_source("0", "xip.xa.xpfd.qup", CHARGE, start)
        for side, shift in shifts.items() if index == 0 else [("", 0.0)]:
            calls[f"flip{round(phase * 100)}{side}"] = (flip, start, shift)

    found = characterise.side_by_side(*[partial(run_fault, name, *call) for name, call in calls.items()])
    for name, (spent, figures) in zip(calls, found):
        cpu[name], results[name] = spent, figures
    for name in calls:
        aim = next(aims[side] for side in ("_ahead", "_behind", "") if name.endswith(side))
        if abs(lags[name] - aim) > max(LAG_FLOOR, LAG_TOLERANCE * abs(aim)):
            raise RuntimeError(f"{name}: B lags {1e12 * lags[name]:.2f} ps, aimed at {1e12 * aim:.2f} ps")

    figures = combine(results)
    figures.update({
        "band": codes.band,
        "vctrl_v": codes.vctrl,
        "icp_code": codes.icp,
        "strike_peak_ns": times["peak"] * 1e9,
        "strike_null_ns": times["null"] * 1e9,
        "spread_ps": spread * 1e12,
    })
    for name, shift in shifts.items():
        if name:
            figures[f"shift{name}_mv"] = shift * 1e3
    for name, lag in lags.items():
        figures[f"{name}_b_lag_ps"] = lag * 1e12
    figures.update({
        "setup_cpu_s": setup_cpu,
        "flip_cpu_s": sum(value for name, value in cpu.items() if name.startswith("flip")),
        "cpu_s": sum(cpu.values()),
    })
    for name, value in cpu.items():
        figures[f"{name}_cpu_s"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
