"""Half-periods of the tile clock through handovers A to B to A, and the freeze cases of the mux bench."""

import os
import re
from pathlib import Path

import numpy as np

from isetwin.measure import crossings, half_periods, mean_period, open_span, period_error, read_table

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
COLUMNS = ["v(clk_out)", "v(clk_a)", "v(clk_b)", "v(sel)", "v(pol)", "v(hold_a)", "v(hold_b)", "v(freeze)",
           "v(clk_ctrl)", "v(mute_a)", "v(mute_b)"]
NAMES = ["tclk", "tslip", "tdiv", "tfirst", "ttrip", "trips", "tsecond", "tdisarm", "tthaw", "trelease", "tstop"]
SETTLE = 0.5e-9
MARGIN = 50e-12
N = 16

# The loop clocks are pulse sources, so ahead of the first fault the output's mean period is
# the source's exactly and must be the divided clock's tdiv/N. 0.2 % is left for the edges'
# interpolation at the deck's step.
PERIOD_TOLERANCE = 2e-3
LEAST_PERIODS = 3

# span read before the first fault, which starts after the deck's reset ends at 0.32 ns
PERIOD_SPAN = 1.1e-9


def value(text, known):
    """A deck parameter value: numbers with SPICE suffixes, names already known, + - * / and brackets."""
    def number(found):
        mantissa, suffix = found.group(1), found.group(2).lower()
        return repr(float(mantissa) * SUFFIX.get(suffix[:1], 1.0))

    expression = text.strip().strip("{}")
    names = set(re.findall(r"(?<![\w.])[a-zA-Z_]\w*", expression))
    if not names <= set(known) or re.search(r"[^\w\s.+\-*/()]", expression):
        raise ValueError(f"cannot evaluate deck parameter {text!r}")
    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)([a-zA-Z]*)", number, expression)
    return float(eval(expression, {"__builtins__": {}}, dict(known)))


def deck_timing(deck):
    known = {}
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            for name, text in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line[6:]):
                known[name] = value(text, known)
    missing = [name for name in NAMES if name not in known]
    if missing:
        raise ValueError(f"deck parameters {missing} not found")
    return known


def level(table, name, time, rail):
    return np.interp(time, table["time"], table[name]) > rail / 2


def offsets(table, times, period, rail):
    """Phase of B's rising edge after A's last rising edge, at each time."""
    a = crossings(table["time"], table["v(clk_a)"], rail / 2, "rise")
    b = crossings(table["time"], table["v(clk_b)"], rail / 2, "rise")
    result = []
    for time in times:
        last_a = a[a <= time]
        next_b = b[b >= (last_a[-1] if last_a.size else time)]
        if not last_a.size or not next_b.size:
            raise ValueError(f"no clock edge around the handover at {time:.4g} s")
        result.append((next_b[0] - last_a[-1]) % period)
    return np.array(result)


def largest_gap(phases, period):
    ordered = np.sort(phases)
    return np.max(np.diff(np.append(ordered, ordered[0] + period)))


def measure(table, timing):
    t = table["time"]
    period = timing["tclk"]
    if t[-1] < timing["tstop"] - 1e-12:
        raise ValueError(f"run stops at {t[-1]:.4g} s, the deck asks for {timing['tstop']:.4g} s")
    rail = table["v(clk_a)"].max()
    half = rail / 2

    # A handover away from a muted loop holds the output from the flag until the new loop's edge.
    # That held half-period is the fault's own and is left out, as in the switchover bench.
    moves = crossings(t, table["v(sel)"], half, "both")
    to_b = level(table, "v(sel)", moves + MARGIN, rail)
    muted = np.where(to_b, level(table, "v(mute_a)", moves, rail), level(table, "v(mute_b)", moves, rail))

    # output period ahead of the first fault
    rises = crossings(t, table["v(clk_out)"], half, "rise")
    before = mean_period(rises, timing["tfirst"] - PERIOD_SPAN, timing["tfirst"], LEAST_PERIODS)
    error = period_error(before, timing["tdiv"] / N, PERIOD_TOLERANCE, "output before the first fault")

    # every other half-period of the tile clock once the selection has settled
    edges = crossings(t, table["v(clk_out)"], half, "both")
    spans = half_periods(t, table["v(clk_out)"], half)
    held = np.searchsorted(edges, moves[muted]) - 1
    held = held[(held >= 0) & (held < spans.size)]
    own = np.zeros(spans.size, dtype=bool)
    own[held] = True
    settled = edges[:-1] >= timing["tfirst"] - SETTLE
    judged = spans[settled & ~own]
    if judged.size < 10:
        raise ValueError(f"{judged.size} output half-periods after start-up")

    # an output that stops fails, and its open last half-period counts towards the longest
    last = open_span(edges, timing["tstop"], period)

    # handovers of the sweep, each with its direction, polarity before and phase of B
    sweep_end = timing["tfirst"] + timing["trips"] * timing["ttrip"]
    in_sweep = (moves > timing["tfirst"]) & (moves < sweep_end)
    sweep = moves[in_sweep]
    expected = 2 * int(round(timing["trips"]))
    if sweep.size != expected:
        raise ValueError(f"{sweep.size} handovers in the sweep, {expected} expected")
    muted_sweep = muted[in_sweep]
    live = ~muted_sweep
    to_b = to_b[in_sweep]
    pol_before = level(table, "v(pol)", sweep - MARGIN, rail)
    phases = offsets(table, sweep, period, rail)
    kinds = {}
    for direction, target in (("to B", True), ("to A", False)):
        chosen = live & (to_b == target)
        gap = largest_gap(phases[chosen], period) if np.any(chosen) else period
        if gap > period / 8:
            raise ValueError(f"handovers {direction} leave {gap * 1e12:.0f} ps of the period unswept")
        for pol in (False, True):
            count = int(np.sum(chosen & (pol_before == pol)))
            kinds[f"{direction} from pol = {int(pol)}"] = count
            if count == 0:
                raise ValueError(f"no handover {direction} from pol = {int(pol)}")
        kinds[f"{direction} muted"] = int(np.sum(muted_sweep & (to_b == target)))

    # second fault, a change of arm under the freeze, thaw and one release
    second = timing["tsecond"] + 1e-9
    frozen = moves[(moves > second) & (moves < timing["tthaw"])]
    flagged = 2 * int(timing["trips"] // 4)
    checks = {
        "every trip with clock flags muted": int(np.sum(muted_sweep)) == flagged,
        "sel on B after the second fault": level(table, "v(sel)", timing["tdisarm"] - MARGIN, rail),
        "freeze set by the second fault": level(table, "v(freeze)", timing["tdisarm"] - MARGIN, rail),
        "hold_a set by the second fault": level(table, "v(hold_a)", timing["tdisarm"] - MARGIN, rail),
        "hold_b set by the second fault": level(table, "v(hold_b)", timing["tdisarm"] - MARGIN, rail),
        "sel still on B until the thaw": frozen.size == 0,
        "freeze cleared by the thaw": not level(table, "v(freeze)", timing["trelease"], rail),
        "sel on A, the only armed loop, after the thaw": not level(table, "v(sel)", timing["trelease"], rail),
        "hold_a cleared by release_a": not level(table, "v(hold_a)", t[-1], rail),
        "hold_b kept without release_b": level(table, "v(hold_b)", t[-1], rail),
    }

    ctrl_edges = crossings(t, table["v(clk_ctrl)"], half, "both")
    ctrl = np.diff(ctrl_edges[ctrl_edges >= timing["tfirst"] - SETTLE])
    if ctrl.size < 2:
        raise ValueError(f"{ctrl.size} clk_ctrl half-periods after start-up")

    return {
        "half_min_pct": 100 * judged.min() / period,
        "half_max_pct": 100 * max(judged.max(), last) / period,
        "held_max_pct": 100 * spans[own].max() / period if own.any() else 0.0,
        "div_half_min_pct": 100 * ctrl.min() / timing["tdiv"],
        "period_error_pct": 100 * error,
        "handovers": sweep.size,
        "kinds": kinds,
        "checks": checks,
    }


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    timing = deck_timing((run / "run.sp").read_text())
    table = read_table(run / "mux.txt", need=COLUMNS)
    result = measure(table, timing)
    for kind, count in result["kinds"].items():
        print(f"# handovers {kind}: {count}")
    failed = [name for name, passed in result["checks"].items() if not passed]
    for name in result["checks"]:
        print(f"# {name}: {'no' if name in failed else 'yes'}")
    print(f"half_min_pct = {result['half_min_pct']:.1f}")
    print(f"half_max_pct = {result['half_max_pct']:.1f}")
    print(f"held_max_pct = {result['held_max_pct']:.1f}")
    print(f"div_half_min_pct = {result['div_half_min_pct']:.1f}")
    print(f"period_error_pct = {result['period_error_pct']:.3f}")
    print(f"handovers = {result['handovers']}")
    if failed:
        raise SystemExit(f"freeze cases failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
