"""Half-periods of the tile clock through handovers A to B to A, and the freeze cases of the mux bench."""

import os
import re
import sys
from functools import partial
from pathlib import Path

import numpy as np

from benches import muxclocks
from benches.detector import RING_4G, bias_lines, ring_lines
from benches.wholeip import Corner, StartFailure, note, run_ngspice
from isetwin import characterise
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


# close-ups

CLOSE_COLUMNS = ["v(clk_out)", "v(clk_a)", "v(clk_b)", "v(sel)", "v(pol)", "v(tile)", "v(xmux.a_d)", "v(xmux.b_d)",
                 "v(xsel.f_a)", "v(xsel.f_b)", "v(xsel.xsidea.p1)", "v(xsel.xsideb.p1)",
                 "v(xsel.xsidea.p2)", "v(xsel.xsideb.p2)"]


def wrapped(value, period):
    return (value + period / 2) % period - period / 2


def next_after(events, times):
    """The first of events at or after each of times; fails if one has none."""
    index = np.searchsorted(events, times)
    if np.any(index >= events.size):
        raise ValueError("an edge has no following event")
    return events[index]


def last_before(events, times):
    index = np.searchsorted(events, times) - 1
    if np.any(index < 0):
        raise ValueError("an event has no earlier edge")
    return events[index]


def path_delays(table, rail, start):
    """Clock-to-sel and clkmux copy delays, in seconds, from the run's internal nodes.

    A handover is traced back from sel through the update pulse p2 and the sample pulse p1 of
    the new loop's side to the clock edge that started them.
    """
    t = table["time"]
    half = rail / 2

    def edges(name, kind):
        found = crossings(t, table[name], half, kind)
        return found[found >= start]

    # The copy takes about half a period, so like edges are matched.
    copies = []
    for loop in ("a", "b"):
        for kind in ("rise", "fall"):
            copy = edges(f"v(xmux.{loop}_d)", kind)
            clock = edges(f"v(clk_{loop})", kind)
            clock = clock[clock < copy[-1]]
            copies.append(np.median(next_after(copy, clock) - clock))

    moves = edges("v(sel)", "both")
    to_b = np.interp(moves + MARGIN, t, table["v(sel)"]) > half
    to_sel = []
    for move, target in zip(moves, to_b):
        side = "b" if target else "a"
        update = last_before(edges(f"v(xsel.xside{side}.p2)", "fall"), move)
        close = last_before(edges(f"v(xsel.xside{side}.p1)", "fall"), update)
        to_sel.append(move - last_before(edges(f"v(clk_{side})", "both"), close))
    return {"copy": float(np.mean(copies)), "to_sel_min": min(to_sel), "to_sel_max": max(to_sel)}


def sample_lags(results):
    """Where the sample stops seeing the old clock's edge, for each direction and coincidence.

    The old edge lags the healthy one by the offset on a return to A and by minus the offset on
    a handover to B. Near like edges a seen old edge keeps pol, and near unlike edges it turns it
    over. The lag lies between the latest edge seen and the earliest one missed. Where a missed
    edge comes earlier than a seen one the two overlap, and the overlap is returned as well.
    """
    lags, overlaps = {}, {}
    for to_b in (True, False):
        for aligned in (True, False):
            lag, seen = [], []
            for result in results:
                chosen = (result["to_b"] == to_b) & (result["aligned"] == aligned)
                lag.append(np.where(to_b, -1, 1) * result["offset"][chosen])
                turned = result["pol_before"][chosen] != result["pol_after"][chosen]
                seen.append(turned != aligned)
            lag, seen = np.concatenate(lag), np.concatenate(seen)
            name = f"to {'B' if to_b else 'A'} near {'like' if aligned else 'unlike'} edges"
            if not np.any(seen) or np.all(seen):
                raise ValueError(f"close-ups {name}: the sample {'never' if not np.any(seen) else 'always'} "
                                 f"sees the old edge")
            latest, earliest = lag[seen].max(), lag[~seen].min()
            lags[name] = (latest + earliest) / 2
            overlaps[name] = max(latest - earliest, 0.0)
    return lags, overlaps


def high_excess(table, moves, period, rail, start):
    """Mean high time of the tile clock less half a period, for each (sel, pol) held in the run."""
    t = table["time"]
    half = rail / 2
    rises = crossings(t, table["v(clk_out)"], half, "rise")
    falls = crossings(t, table["v(clk_out)"], half, "fall")
    rises = rises[(rises >= start) & (rises < falls[-1])]
    ends = next_after(falls, rises)
    near = np.zeros(rises.size, dtype=bool)
    for move in moves:
        near |= (ends > move) & (rises < move + period)
    states = {}
    for rise, end in zip(rises[~near], ends[~near]):
        key = (int(level(table, "v(sel)", rise, rail)), int(level(table, "v(pol)", rise, rail)))
        states.setdefault(key, []).append(end - rise)
    if not states:
        raise ValueError("no steady tile clock period between the handovers")
    return {key: float(np.mean(values)) - period / 2 for key, values in states.items()}


def path_offsets_by_input(table, moves, period, rail, start):
    """Delay from the selected loop's clock edges to clk_out for each (sel, pol) held in the run,
    less its median over the run.

    Output edges come every half period, so a delay is known only modulo T/2 and is compared
    with the run's median. A handover that changes from one input to another adds the difference
    of their paths to the half-period that spans it.
    """
    t = table["time"]
    half = rail / 2
    out = crossings(t, table["v(clk_out)"], half, "both")
    delays, states = [], []
    for loop, selected in (("a", 0), ("b", 1)):
        edges = crossings(t, table[f"v(clk_{loop})"], half, "both")
        edges = edges[(edges >= start) & (edges < out[-1])]
        arrivals = next_after(out, edges)
        quiet = np.ones(edges.size, dtype=bool)
        for move in moves:
            quiet &= (arrivals < move - period / 4) | (edges > move + period / 4)
        chosen = quiet & (level(table, "v(sel)", edges, rail) == selected)
        delays.append((arrivals - edges)[chosen])
        states.append(level(table, "v(pol)", edges[chosen], rail).astype(int))
    delays = np.concatenate(delays)
    if delays.size < 4:
        raise ValueError("no steady tile clock edges between the handovers")
    median = np.median(delays)
    shifted = (delays - median + period / 4) % (period / 2) - period / 4
    selected = np.concatenate([np.full(part.size, index) for index, part in enumerate(states)])
    polarity = np.concatenate(states)
    return {(int(sel), int(pol)): float(np.median(shifted[(selected == sel) & (polarity == pol)]))
            for sel in (0, 1) for pol in (0, 1) if np.any((selected == sel) & (polarity == pol))}


def closeup(table, timing):
    """Half-periods through every handover of a close-up run, with the offset of B at each."""
    t = table["time"]
    period = timing["tclk"]
    if t[-1] < timing["tstop"] - 1e-12:
        raise ValueError(f"run stops at {t[-1]:.4g} s, the deck asks for {timing['tstop']:.4g} s")
    rail = table["v(clk_a)"].max()
    half = rail / 2

    start = timing["tfirst"] - SETTLE
    moves = crossings(t, table["v(sel)"], half, "both")
    moves = moves[moves > timing["tfirst"]]
    expected = 2 * int(round(timing["trips"]))
    if moves.size != expected:
        raise ValueError(f"{moves.size} handovers in the close-up, {expected} expected")
    to_b = level(table, "v(sel)", moves + MARGIN, rail)
    pol_before = level(table, "v(pol)", moves - MARGIN, rail)
    pol_after = level(table, "v(pol)", moves + MARGIN, rail)
    phases = offsets(table, moves, period, rail)
    aligned = np.abs(wrapped(phases, period)) < period / 4
    offset = np.where(aligned, wrapped(phases, period), wrapped(phases - period / 2, period))

    edges = crossings(t, table["v(clk_out)"], half, "both")
    spans = np.diff(edges)
    judged = edges[:-1] >= start
    if np.sum(judged) < 10:
        raise ValueError(f"{np.sum(judged)} output half-periods after start-up")
    shortest, longest = [], []
    for move in moves:
        near = judged & (edges[1:] > move - period / 2) & (edges[:-1] < move + 1.5 * period)
        if not np.any(near):
            raise ValueError(f"no output edge around the handover at {move:.4g} s")
        shortest.append(spans[near].min())
        longest.append(spans[near].max())
    return {
        "half_min": spans[judged].min(),
        "half_max": spans[judged].max(),
        "offset": offset,
        "aligned": aligned,
        "to_b": to_b,
        "pol_before": pol_before,
        "pol_after": pol_after,
        "shortest": np.array(shortest),
        "longest": np.array(longest),
        "excess": high_excess(table, moves, period, rail, start),
        "paths": path_offsets_by_input(table, moves, period, rail, start),
        "delays": path_delays(table, rail, start),
    }


def coverage(results, coincidence):
    """Largest step in offset between handovers of one kind, over the runs of one coincidence.

    Every direction must have been met from both polarities through the whole scan.
    """
    gaps = {}
    for direction in (True, False):
        for pol in (False, True):
            found = []
            for result in results:
                chosen = (result["to_b"] == direction) & (result["pol_before"] == pol)
                chosen &= result["aligned"] == (coincidence == "aligned")
                found.append(result["offset"][chosen])
            found = np.sort(np.concatenate(found))
            name = f"to {'B' if direction else 'A'} from pol = {int(pol)}"
            if found.size < 2:
                raise ValueError(f"{coincidence} close-ups: no handovers {name}")
            inside = np.concatenate([[-CLOSE_SPAN], found[np.abs(found) < CLOSE_SPAN], [CLOSE_SPAN]])
            gaps[name] = float(np.max(np.diff(inside)))
    return gaps


# input paths

# clock input of clkmux on each (sel, pol), and the loop clock whose edge starts the output edge
PATH_INPUTS = {(0, 0): ("a", "a_d", "clk_a", False), (0, 1): ("a", "an_d", "clkb_a", True),
               (1, 0): ("b", "b_d", "clk_b", False), (1, 1): ("b", "bn_d", "clkb_b", True)}
PATH_NAMES = {(0, 0): "a", (0, 1): "an", (1, 0): "b", (1, 1): "bn"}
PATH_COLUMNS = ["v(clk_out)", "v(clk_a)", "v(clkb_a)", "v(clk_b)", "v(clkb_b)", "v(sel)", "v(pol)",
                *[f"v(xmux.{node})" for _, node, _, _ in PATH_INPUTS.values()]]


def input_paths(table, states, period):
    """Delay from the loop's true clock to clk_out and the tile's high time less T/2, for each input.

    states holds (start, end, sel, pol) of each held selection. A complement input's delay is taken
    from the true clock's unlike edge, since the selector retimes on the true clock. Each delay is
    split at the input's copy in clkmux, so it is known whole and not modulo a period.
    """
    t = table["time"]
    rail = table["v(clk_a)"].max()
    half = rail / 2
    out = {kind: crossings(t, table["v(clk_out)"], half, kind) for kind in ("rise", "fall")}
    flip = {"rise": "fall", "fall": "rise"}
    result = {}
    for start, end, sel, pol in states:
        loop, node, _, complement = PATH_INPUTS[(sel, pol)]
        if level(table, "v(sel)", (start + end) / 2, rail) != bool(sel) or \
                level(table, "v(pol)", (start + end) / 2, rail) != bool(pol):
            raise ValueError(f"sel and pol are not {sel}, {pol} between {start:.4g} and {end:.4g} s")
        delays = {}
        for kind in ("rise", "fall"):
            clock = crossings(t, table[f"v(clk_{loop})"], half, flip[kind] if complement else kind)
            clock = clock[(clock > start + period / 2) & (clock < end - 1.5 * period)]
            if clock.size < 2:
                raise ValueError(f"{clock.size} edges of clk_{loop} while input {node} is held")
            copy = crossings(t, table[f"v(xmux.{node})"], half, kind)
            inner = next_after(copy, clock)
            arrival = next_after(out[kind], inner)
            if np.any(inner - clock >= period) or np.any(arrival - inner >= period):
                raise ValueError(f"input {node}: a stage of the path takes a period or more")
            delays[kind] = float(np.mean(arrival - clock))
        rises = out["rise"][(out["rise"] > start + period) & (out["rise"] < min(end, out["fall"][-1]))]
        falls = next_after(out["fall"], rises)
        highs = (falls - rises)[falls < end]
        if highs.size < 2:
            raise ValueError(f"{highs.size} tile clock periods while input {node} is held")
        result[PATH_NAMES[(sel, pol)]] = {"rise": delays["rise"], "fall": delays["fall"],
                                          "mean": (delays["rise"] + delays["fall"]) / 2,
                                          "excess": float(np.mean(highs)) - period / 2}
    if len(result) != len(PATH_NAMES):
        raise ValueError(f"inputs {sorted(result)} held, every one of {sorted(PATH_NAMES.values())} needed")
    return result


def path_figures(paths):
    for name, found in paths.items():
        print(f"# input {name}: clock to clk_out {found['rise'] * 1e12:.1f} ps on rising and "
              f"{found['fall'] * 1e12:.1f} ps on falling edges, tile high time less T/2 {found['excess'] * 1e12:+.2f} ps")
    for name, found in paths.items():
        print(f"path_{name}_ps = {found['mean'] * 1e12:.1f}")
    for kind in ("rise", "fall", "mean"):
        values = [found[kind] for found in paths.values()]
        label = "" if kind == "mean" else f"_{kind}"
        print(f"path_spread{label}_ps = {(max(values) - min(values)) * 1e12:.1f}")
    excess = [found["excess"] for found in paths.values()]
    print(f"path_excess_min_ps = {min(excess) * 1e12:.2f}")
    print(f"path_excess_max_ps = {max(excess) * 1e12:.2f}")


def sweep_figures(result, period):
    """Figures of the coarse sweep alone, which the sign-off run judges."""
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
    print(f"period_ps = {1e12 * period:.2f}")
    if failed:
        raise SystemExit(f"freeze cases failed: {', '.join(failed)}")


def main(closeups=True):
    run = Path(os.environ["SIGNOFF_DIR"])
    timing = deck_timing((run / "sweep.sp").read_text())
    table = read_table(run / "sweep.txt", need=COLUMNS)
    result = measure(table, timing)
    period = timing["tclk"]
    paths = input_paths(read_table(run / "paths.txt", need=PATH_COLUMNS), path_states(), period)
    path_figures(paths)
    if not closeups:
        sweep_figures(result, period)
        return
    close = {}
    for coincidence, _, start_pol in CLOSEUPS:
        name = closeup_name(coincidence, start_pol)
        close[name] = closeup(read_table(run / f"{name}.txt", need=["time", *CLOSE_COLUMNS]),
                              deck_timing((run / f"{name}.sp").read_text()))
    gaps = {coincidence: coverage([close[closeup_name(c, p)] for c, _, p in CLOSEUPS if c == coincidence], coincidence)
            for coincidence in dict.fromkeys(c for c, _, _ in CLOSEUPS)}

    for kind, count in result["kinds"].items():
        print(f"# handovers {kind}: {count}")
    failed = [name for name, passed in result["checks"].items() if not passed]
    for name in result["checks"]:
        print(f"# {name}: {'no' if name in failed else 'yes'}")
    for coincidence, kinds in gaps.items():
        for kind, gap in kinds.items():
            print(f"# {coincidence} close-ups, largest offset step {kind}: {gap * 1e12:.2f} ps")
    for name, found in close.items():
        worst = np.argmin(found["shortest"]), np.argmax(found["longest"])
        print(f"# {name}: shortest {found['shortest'].min() * 1e12:.1f} ps at offset "
              f"{found['offset'][worst[0]] * 1e12:+.1f} ps, longest {found['longest'].max() * 1e12:.1f} ps at offset "
              f"{found['offset'][worst[1]] * 1e12:+.1f} ps")
        for (sel, pol), excess in sorted(found["excess"].items()):
            print(f"# {name}: tile high time less T/2 on sel = {sel}, pol = {pol}: {excess * 1e12:+.2f} ps")
        for (sel, pol), delay in sorted(found["paths"].items()):
            print(f"# {name}: loop clock to clk_out on sel = {sel}, pol = {pol}: {delay * 1e12:+.1f} ps from the median")

    close_min = min(found["half_min"] for found in close.values())
    close_max = max(found["half_max"] for found in close.values())
    excess = [value for found in close.values() for value in found["excess"].values()]
    delays = [found["delays"] for found in close.values()]
    print(f"half_min_pct = {100 * min(result['half_min_pct'] / 100 * period, close_min) / period:.1f}")
    print(f"half_max_pct = {100 * max(result['half_max_pct'] / 100 * period, close_max) / period:.1f}")
    print(f"sweep_half_min_pct = {result['half_min_pct']:.1f}")
    print(f"sweep_half_max_pct = {result['half_max_pct']:.1f}")
    print(f"close_half_min_pct = {100 * close_min / period:.1f}")
    print(f"close_half_max_pct = {100 * close_max / period:.1f}")
    print(f"held_max_pct = {result['held_max_pct']:.1f}")
    print(f"div_half_min_pct = {result['div_half_min_pct']:.1f}")
    print(f"period_error_pct = {result['period_error_pct']:.3f}")
    print(f"handovers = {result['handovers']}")
    print(f"close_handovers = {sum(found['offset'].size for found in close.values())}")
    print(f"close_step_max_ps = {1e12 * max(gap for kinds in gaps.values() for gap in kinds.values()):.2f}")
    print(f"tile_excess_min_ps = {1e12 * min(excess):.2f}")
    print(f"tile_excess_max_ps = {1e12 * max(excess):.2f}")
    lags, overlaps = sample_lags(list(close.values()))
    for name, lag in lags.items():
        print(f"# sample lag, {name}: {lag * 1e12:.2f} ps, seen and missed edges overlap by {overlaps[name] * 1e12:.2f} ps")
    print(f"sample_lag_min_ps = {1e12 * min(lags.values()):.2f}")
    print(f"sample_lag_max_ps = {1e12 * max(lags.values()):.2f}")
    print(f"sample_overlap_ps = {1e12 * max(overlaps.values()):.2f}")
    print(f"clock_to_sel_min_ps = {1e12 * min(found['to_sel_min'] for found in delays):.1f}")
    print(f"clock_to_sel_max_ps = {1e12 * max(found['to_sel_max'] for found in delays):.1f}")
    print(f"copy_delay_ps = {1e12 * np.mean([found['copy'] for found in delays]):.1f}")
    spread = max(max(found["paths"].values()) - min(found["paths"].values()) for found in close.values())
    print(f"input_path_spread_ps = {1e12 * spread:.1f}")
    print(f"period_ps = {1e12 * period:.2f}")
    if failed:
        raise SystemExit(f"freeze cases failed: {', '.join(failed)}")


# decks and runs

DECK = Path(__file__).resolve().parent / "mux.sp"
SAVED = ("v(clk_out) v(clk_a) v(clk_b) v(sel) v(pol) v(hold_a) v(hold_b) v(freeze) v(clk_ctrl) v(mute_a) v(mute_b)"
         " v(ckf_a) v(ckf_b) v(tile) v(xmux.a_d) v(xmux.b_d) v(xsel.f_a) v(xsel.f_b)"
         " v(xsel.xsidea.p1) v(xsel.xsideb.p1) v(xsel.xsidea.p2) v(xsel.xsideb.p2)")
STEP = 2e-12

# The ring runs at band 13 and each corner's 4.0 GHz Vctrl, as in the detector bench, and is
# recorded at 1 ps once it has settled.
RECORD_STEP = 1e-12
RECORD_SETTLE = 1.2e-9
RECORD_STOP = 2.6e-9

# Close-ups: B slips 1 ps a round trip through 15 ps either side of a coincidence with A, one run
# for each coincidence and starting polarity, and the runs from pol = 1 start 0.5 ps later, so the
# two runs of a coincidence step the offset by 0.5 ps between them. B's edges meet A's like edges
# at an offset of 0 and A's unlike edges at T/2. A run from pol = 1 starts with one round trip at
# -T/4, which leaves pol at 1, and B then moves to the start of the scan in about five periods.
CLOSE_SPAN = 15e-12
CLOSE_STEP = 1e-12
CLOSE_TRIP = 1.0e-9
CLOSE_WIDTH = 300e-12
CLOSEUPS = (("aligned", 0.0, 0), ("aligned", 0.0, 1), ("opposed", 0.5, 0), ("opposed", 0.5, 1))


def closeup_name(coincidence, start_pol):
    return f"close_{coincidence}_pol{start_pol}"


def record_deck(corner):
    lines = [f"* ring at {RING_4G.label}, recorded for the mux bench", f".include {corner.header}",
             f".include {corner.netlist}", *bias_lines(RING_4G, corner), *ring_lines(),
             "Vclr clrs 0 PULSE({vdd} 0 0.9n 20p 20p 1 2)", "Rclr clrs clr 1k",
             ".ic v(r0p)={vdd} v(xline.d4p)={vdd}", ".options method=trap klu rshunt=1e9 reltol=1e-3",
             ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "save v(r3p) v(r3n)",
             f"tran {RECORD_STEP:.3g} {RECORD_STOP:.4g} 0 {RECORD_STEP:.3g}", "rusage time",
             "wrdata record.txt v(r3p) v(r3n)", "echo record_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def record_ring(corner):
    cpu = run_ngspice(corner, "record", record_deck(corner))
    data = read_table(corner.folder / "record.txt", need=["v(r3p)", "v(r3n)"])
    if data["time"][-1] < 0.999 * RECORD_STOP:
        raise ValueError(f"ring record stops at {data['time'][-1]:.4g} s")
    return muxclocks.ring_wave(data["time"], data["v(r3p)"], data["v(r3n)"], RECORD_SETTLE), cpu


def set_params(text, values):
    """The deck with each named .param set to a new value."""
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^(\.param\b.*?\b{name}=)(\{{[^}}]*\}}|\S+)", rf"\g<1>{value}", text)
        if count != 1:
            raise ValueError(f"deck parameter {name} found {count} times")
    return text


def deck_text(corner, name, wave, offsets, params):
    """The mux deck with both loops' clocks, B late on A by offsets (time, offset) points."""
    body = set_params(DECK.read_text(), {"tclk": f"{wave['period']:.6e}", **params})
    title, rest = body.split("\n", 1)
    marker = "* loop clocks\n"
    if marker not in rest:
        raise ValueError("no loop clock section in the mux deck")
    clocks = [*muxclocks.bias_lines(RING_4G.vctrl[corner.name], RING_4G.band),
              *muxclocks.loop_lines("a", wave, [(0.0, 0.0)]), *muxclocks.loop_lines("b", wave, offsets), ""]
    head, tail = rest.split(marker, 1)
    paragraph, tail = tail.split("\n\n", 1)
    control = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "run", "rusage time",
               f"wrdata {name}.txt {SAVED}", f"echo {name}_done", ".endc", ".end"]
    return "\n".join([f"{title}, {name} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}",
                      head + marker + paragraph, "", *clocks, tail.rstrip(), *control]) + "\n"


def sweep_deck(corner, wave):
    text = DECK.read_text()
    timing = deck_timing(set_params(text, {"tclk": f"{wave['period']:.6e}"}))
    slip = timing["tslip"] / timing["tclk"]
    return deck_text(corner, "sweep", wave, [(0.0, 0.0), (timing["tstop"], slip * timing["tstop"])], {})


def closeup_offsets(period, timing, centre, start_pol):
    """B's offset over a close-up run as (time, offset) points."""
    first = timing["tfirst"]
    start = centre * period - CLOSE_SPAN + start_pol * CLOSE_STEP / 2
    scan = [(first, start), (first + timing["trips"] * timing["ttrip"], start + CLOSE_STEP * timing["trips"])]
    if not start_pol:
        return [(0.0, start), *scan]
    ahead = -period / 4
    shift = (start - ahead + period / 2) % period - period / 2 + ahead - start
    moved = timing["tprep"] + 1.1e-9
    return [(0.0, ahead), (moved, ahead), *[(time, offset + shift) for time, offset in scan]]


def closeup_params(start_pol):
    return {"ttrip": f"{CLOSE_TRIP:.4g}", "twidth": f"{CLOSE_WIDTH:.4g}", "mutes": "0", "prep": str(start_pol),
            "trips": str(int(round(2 * CLOSE_SPAN / CLOSE_STEP)) + 1),
            "tfirst": "3.5n" if start_pol else "1.5n", "tstop": "{tfirst+trips*ttrip+0.3n}"}


def closeup_deck(corner, wave, coincidence, centre, start_pol):
    params = closeup_params(start_pol)
    text = set_params(DECK.read_text(), {"tclk": f"{wave['period']:.6e}", **params})
    offsets = closeup_offsets(wave["period"], deck_timing(text), centre, start_pol)
    name = closeup_name(coincidence, start_pol)
    return name, deck_text(corner, name, wave, offsets, params)


# The input paths run with sel and pol set from the bench through 1 kohm, each held for PATH_HOLD,
# while the selector sits on both clocks with no fault. B is late on A by a quarter period.
PATH_START = 0.8e-9
PATH_HOLD = 1.0e-9
PATH_STEP = 2e-12
PATH_ORDER = ((0, 0), (1, 0), (1, 1), (0, 1))


def path_states():
    return [(PATH_START + index * PATH_HOLD, PATH_START + (index + 1) * PATH_HOLD, sel, pol)
            for index, (sel, pol) in enumerate(PATH_ORDER)]


def steps(values):
    points = ["0", f"{values[0]}"]
    for (start, _, _, _), before, after in zip(path_states()[1:], values, values[1:]):
        points += [f"{start:.4g}", f"{before}", f"{start + 20e-12:.4g}", f"{after}"]
    return " ".join(points)


def paths_deck(corner, wave):
    sels = [f"{{vdd*{sel}}}" for _, _, sel, _ in path_states()]
    pols = [f"{{vdd*{pol}}}" for _, _, _, pol in path_states()]
    stop = path_states()[-1][1]
    saved = " ".join(PATH_COLUMNS)
    lines = [f"* mux input paths at {corner.name}", f".include {corner.header}", f".include {corner.netlist}",
             RAMP,
             *muxclocks.bias_lines(RING_4G.vctrl[corner.name], RING_4G.band),
             *muxclocks.loop_lines("a", wave, [(0.0, 0.0)]),
             *muxclocks.loop_lines("b", wave, [(0.0, wave["period"] / 4)]), "",
             "* selection set from the bench, the selector on both clocks with no fault",
             f"Vsel sels 0 PWL({steps(sels)})", "Rsel sels sel 1k",
             f"Vpol pols 0 PWL({steps(pols)})", "Rpol pols pol 1k",
             "Xsel 0 0 0 0 0 0 0 0 clk_a clk_b 0 0 0 sel_s pol_s hold_a hold_b freeze mute_a mute_b vdd 0 selector",
             "Xmux clk_a clkb_a clk_b clkb_b sel pol mute_a mute_b tile vdd 0 clkmux",
             "Xout tile clk_out vdd 0 outbuf", "Cload clk_out 0 50f", "",
             ".options method=trap", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
             f"tran {PATH_STEP:.3g} {stop:.4g} 0 {PATH_STEP:.3g} uic", "rusage time",
             f"wrdata paths.txt {saved}", "echo paths_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# At fast the sweep deck stalled 54 ps into its start with a time step too small on clk_a or on the
# clock detectors' clear, whatever the rings' phase, with the supply ramped in 20 ps. A 10 ps ramp
# got past it, so a deck that stalls is run again with the shorter ramp.
RAMP = "Vdd vdd 0 PWL(0 0 20p {vdd})"
SHORT_RAMP = "Vdd vdd 0 PWL(0 0 10p {vdd})"


def run_started(corner, name, text):
    """Run a deck, and again with the supply ramped in 10 ps if it stalls; returns CPU seconds."""
    if text.count(RAMP) != 1:
        raise ValueError(f"{name}: the supply ramp is not found once in the deck")
    try:
        return run_ngspice(corner, name, text)
    except StartFailure as failure:
        log = corner.folder / f"{name}.log"
        if log.is_file():
            log.rename(corner.folder / f"{name}.stalled.log")
        note(corner, f"{failure}, run again with the supply ramped in 10 ps")
        return failure.cpu + run_ngspice(corner, name, text.replace(RAMP, SHORT_RAMP))


def run_decks(corner, closeups=True):
    """Record the ring, then run the sweep and the close-ups side by side; returns CPU seconds by run."""
    wave, cpu = record_ring(corner)
    decks = [("sweep", sweep_deck(corner, wave)), ("paths", paths_deck(corner, wave))]
    if closeups:
        decks += [closeup_deck(corner, wave, *closeup) for closeup in CLOSEUPS]
    times = characterise.side_by_side(*[partial(run_started, corner, name, text) for name, text in decks])
    return {"record": cpu, **{name: value for (name, _), value in zip(decks, times)}}


# The four close-ups cost about three times the coarse sweep, more than the sign-off run has room
# for, so they run as their own bench (make mux-close) and the datasheet records their figures.
def bench(closeups=False):
    corner = Corner.from_environment()
    cpu = run_decks(corner, closeups)
    for name, value in cpu.items():
        note(corner, f"{name}: ngspice CPU {value:.1f} s")
    main(closeups)
    for name, value in cpu.items():
        print(f"{name}_cpu_s = {value:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    bench(closeups=sys.argv[1:] == ["close"])
