"""Flipped PFD flop: handover latency over the flip's phase, on the detectors, selector, clkmux and outbuf."""

import sys
from dataclasses import dataclass

import numpy as np

from benches import detector
from benches.wholeip import Corner, note, run_ngspice
from isetwin import characterise, stimulus
from isetwin.measure import crossings, read_table, switchover_periods

PERIOD = 250e-12
TOLERANCE = 10e-12
CHARGE = 5e-15
TAU = 15e-12

# The flip's tail has a vertex every 3 ps instead of every 1 ps, because each vertex is a
# breakpoint. The vertices still carry exactly the charge.
FLIP_STEP = 3e-12
N = 16

# The loops' clocks are one recorded period of a ring at the 4.0 GHz lock point, with the
# loop's own loads on its nodes and outputs, stretched to exactly 250 ps as in lock. Both
# loops replay it, so they sit in phase as two loops locked to one reference do.
RECORD_STEP = 1e-12
RECORD_STOP = 3.0e-9
SOURCE_OHMS = 200
SHAPE_ERROR = 5e-3

# Cases share a transient, six output periods apart. The reference and divided edges come
# 1.0 ns into each case and reset the flipped flop, and the flags are cleared after them.
FIRST = 1.0e-9
SPACING = 6 * PERIOD
EDGE_AT = 1.0e-9
CLEAR_AT = 1.15e-9
CLEAR_WIDTH = 150e-12
TEDGE = 20e-12
PHASES = 8
STEP = 2e-12

FLOPS = {"up": "qup", "dn": "qdn"}
CLOCKS = {"a": ("clk_a", "clkb_a"), "b": ("clk_b", "clkb_b")}

SAVED = ["v(clk_out)", "v(clk_a)", "v(clkb_a)", "v(clk_b)", "v(clkb_b)", "v(sel)", "v(pol)", "v(freeze)",
         "v(hold_a)", "v(hold_b)", "v(upw_a)", "v(dnw_a)", "v(upw_b)", "v(dnw_b)",
         "v(up_a)", "v(dn_a)", "v(up_b)", "v(dn_b)", "v(xsel.fault_a)", "v(xsel.fault_b)",
         "v(xsel.late_a)", "v(xsel.late_b)", "v(xsel.req)", "v(xsel.req_d1)", "v(xsel.req_d)"]


@dataclass(frozen=True)
class Case:
    faulty: str
    flop: str
    phase: float
    start: float

    @property
    def healthy(self):
        return "b" if self.faulty == "a" else "a"

    @property
    def flip(self):
        return self.start + self.phase

    @property
    def end(self):
        return self.start + SPACING


def plan(flop, phases=PHASES, first=FIRST):
    """Cases of one transient: A to B and back at each phase, (k + 1/2) T/16 after a rising edge."""
    cases = []
    start = first
    for k in range(phases):
        for faulty in "ab":
            cases.append(Case(faulty, flop, (k + 0.5) * PERIOD / 16, start))
            start += SPACING
    return cases


# recorded clock

def record_deck(corner, name):
    lines = [f"* {name}: one ring at 4.0 GHz with the loop's loads, recorded for the flip runs",
             *detector.includes(corner), ""]
    lines += detector.bias_lines(detector.RING_4G, corner) + [""] + detector.ring_lines() + [
        "Rclr 0 clr 1k",
        "",
        "* The ring's operating point does not converge from its balance point, nor does the line's,",
        "* so one node of each is held.",
        ".ic v(r0p)={vdd} v(xline.d4p)={vdd}",
        ".options method=trap klu rshunt=1e9 reltol=1e-3",
        f".tran {RECORD_STEP:g} {RECORD_STOP:g}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat v(clk) v(clkb)",
        f'echo "{name}_done"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def one_period(t, clk, clkb, level):
    """The last whole period of clk and clkb from a rising edge of clk, as time from that edge."""
    rises = crossings(t, clk, level, "rise")
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising clock edges in the record, need 3")
    start, stop = rises[-2], rises[-1]
    grid = np.linspace(start, stop, int(round((stop - start) / 0.25e-12)) + 1)
    return grid - start, np.interp(grid, t, clk), np.interp(grid, t, clkb), stop - start


def simplify(t, v, error=SHAPE_ERROR):
    """Indices of vertices whose straight segments stay within error of v."""
    keep = [0]
    anchor = 0
    for index in range(2, len(t)):
        span = slice(anchor, index + 1)
        line = np.interp(t[span], [t[anchor], t[index]], [v[anchor], v[index]])
        if np.max(np.abs(line - v[span])) > error:
            keep.append(index - 1)
            anchor = index - 1
    keep.append(len(t) - 1)
    return np.array(keep)


def replay_pwl(phase_t, values, stop):
    """PWL text of each trace of one period tiled from 0 to stop, on vertices shared by all.

    Every vertex is a breakpoint, after which ngspice cuts its step tenfold, so the traces share
    as few vertices as keep each within SHAPE_ERROR.
    """
    index = np.unique(np.concatenate([simplify(phase_t, trace) for trace in values]))
    times = phase_t[index[:-1]]
    texts = []
    for trace in values:
        levels = trace[index[:-1]]
        points = [f"{(turn * PERIOD + t) * 1e12:.3f}p {v:.5f}"
                  for turn in range(int(stop / PERIOD) + 2) for t, v in zip(times, levels)]
        rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
        texts.append(["pwl("] + [f"+ {row}" for row in rows] + ["+ )"])
    return texts


def record(corner):
    """One period of the ring's clk and clkb at the lock point, stretched to PERIOD; and CPU."""
    name = "flip_record"
    cpu = run_ngspice(corner, name, record_deck(corner, name))
    data = read_table(corner.folder / f"{name}.dat", need=["v(clk)", "v(clkb)"])
    phase_t, clk, clkb, period = one_period(data["time"], data["v(clk)"], data["v(clkb)"], corner.vdd / 2)
    return phase_t * PERIOD / period, clk, clkb, period, cpu


# flip deck

def flip_source(case, index):
    node = f"xpfd{case.faulty}.{FLOPS[case.flop]}"
    return f"Iflip{index} 0 {node} {stimulus.strike_pwl(CHARGE, case.flip, tau=TAU, step=FLIP_STEP)}"


def edges_source(name, node, cases, stop_after=None):
    """Reference or divided clock through 50 ohm: one rising edge EDGE_AT into each case."""
    points = ["0 0"]
    for case in cases:
        if stop_after is not None and case.start > stop_after:
            break
        rise = case.start + EDGE_AT
        points += [f"{rise * 1e12:.1f}p 0", f"{(rise + TEDGE) * 1e12:.1f}p {{vdd}}",
                   f"{(rise + SPACING / 2) * 1e12:.1f}p {{vdd}}", f"{(rise + SPACING / 2 + TEDGE) * 1e12:.1f}p 0"]
    rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return [f"V{name} {name}s 0 pwl("] + [f"+ {row}" for row in rows] + ["+ )", f"R{name} {name}s {node} 50"]


def clear_source(cases):
    points = ["0 {vdd}", f"{FIRST - 0.3e-9:.4e} {{vdd}}", f"{FIRST - 0.3e-9 + TEDGE:.4e} 0"]
    for case in cases:
        on = case.start + CLEAR_AT
        points += [f"{on:.4e} 0", f"{on + TEDGE:.4e} {{vdd}}", f"{on + CLEAR_WIDTH:.4e} {{vdd}}",
                   f"{on + CLEAR_WIDTH + TEDGE:.4e} 0"]
    rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return ["Vclr clrs 0 pwl("] + [f"+ {row}" for row in rows] + ["+ )", "Rclra clrs clr_a 1k", "Rclrb clrs clr_b 1k"]


def deck(corner, name, cases, shape, stop, reference_stops=None):
    phase_t, clk, clkb = shape
    icp = characterise.pump_table()[N]
    lines = [f"* {name}: flipped PFD flops on the detectors, selector, clkmux and outbuf at 4.0 GHz",
             *detector.includes(corner), "",
             "* The operating point does not converge with the selector's latches and the pumps, so the run",
             "* starts powered up from the .ic values, the supply ramping in 20 ps.",
             "Vdd vdd 0 pwl(0 0 20p {vdd})", ""]
    lines += ["* loop clocks, the recorded ring replayed into each loop's clock nets"]
    true_pwl, complement_pwl = replay_pwl(phase_t, (clk, clkb), stop)
    lines += ["Vclk clks 0 " + true_pwl[0], *true_pwl[1:], "Vclkb clkbs 0 " + complement_pwl[0], *complement_pwl[1:]]
    for loop in "ab":
        true, complement = CLOCKS[loop]
        lines += [
            f"Rclk{loop} clks {true} {SOURCE_OHMS}",
            f"Rclkb{loop} clkbs {complement} {SOURCE_OHMS}",
            "* the divider and the clock detector",
            f"Xtspc{loop} {true} 0 half_{loop} halfb_{loop} vdd 0 tspc",
            f"Cclk{loop} {true} 0 0.5f",
        ]
    lines += [
        "",
        "* reference and divided clock, each through 50 ohm into a reference buffer for both loops",
        *edges_source("ref", "refin", cases, reference_stops),
        "Cpadr refin 0 200f",
        "Xrefbuf refin ref_a ref_b vdd 0 refbuf",
        *edges_source("div", "divin", cases + ([] if reference_stops is None else [Case("a", "dn", 0.0, stop - SPACING)])),
        "Cpadd divin 0 200f",
        "Xdivbuf divin div_a div_b vdd 0 refbuf",
        "",
        "* logic: both loops armed, releases and thaw high in reset, clock flags low",
        *clear_source(cases),
        "Vreset resets 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)",
        "Rrela resets release_a 1k",
        "Rrelb resets release_b 1k",
        "Rthaw resets thaw 1k",
        "Varm arms 0 pwl(0 0 0.4n 0 0.42n {vdd})",
        "Rarma arms arm_a 1k",
        "Rarmb arms arm_b 1k",
        "Rckfa 0 ckf_a 1k",
        "Rckfb 0 ckf_b 1k",
        "Rpreset 0 preset 1k",
        *[f"Ricp{bit} {'vdd' if (icp >> bit) & 1 else '0'} icp{bit} 1k" for bit in range(4)],
        "",
    ]
    for loop in "ab":
        lines += [
            f"Rrst{loop} 0 rst_{loop} 1k",
            f"Xpfd{loop} ref_{loop} div_{loop} rst_{loop} up_{loop} upb_{loop} dn_{loop} dnb_{loop} vdd 0 pfd",
            f"Xdet{loop} up_{loop} dn_{loop} arm_{loop} hold_{loop} clr_{loop} upw_{loop} dnw_{loop} off_{loop} vdd 0 pulsedet",
            f"Xpump{loop} up_{loop} upb_{loop} dn_{loop} dnb_{loop} off_{loop} preset icp0 icp1 icp2 icp3 vctrl_{loop} vdd 0 pump",
            f"Xfilter{loop} vctrl_{loop} 0 filter",
            f"Cflags{loop} upw_{loop} 0 0.5f",
            f"Cflagd{loop} dnw_{loop} 0 0.5f",
        ]
    lines += [
        "",
        "Xsel ckf_a upw_a dnw_a arm_a ckf_b upw_b dnw_b arm_b clk_a clk_b release_a release_b thaw",
        "+ sel pol hold_a hold_b freeze mute_a mute_b vdd 0 selector",
        "Xmux clk_a clkb_a clk_b clkb_b sel pol mute_a mute_b tile vdd 0 clkmux",
        "Xout tile clk_out vdd 0 outbuf",
        "Cload clk_out 0 50f",
        "* the logic's clock multiplexer on sel",
        "Xdivmux div_a div_b sel clk_ctrl vdd 0 divmux",
        "Cctrl clk_ctrl 0 0.5f",
        "",
        "* flips of the PFD flops' state nodes, 5 fC each",
        *[flip_source(case, index) for index, case in enumerate(cases)],
        "",
        "* selector on A with both flops and the latch clear, flags and PFDs at rest",
        *start_lines(),
        ".options method=trap klu reltol=1e-3",
        f".tran {STEP:g} {stop:g} uic",
        "",
        ".control",
        "set num_threads=1",
        f"save {' '.join(SAVED)}",
        "run",
        "rusage time",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat {' '.join(SAVED)}",
        f'echo "{name}_done"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_lines():
    nodes = [("xsel.req", "0"), ("xsel.req_n", "{vdd}"), ("xsel.hold_an", "{vdd}"), ("xsel.hold_bn", "{vdd}"),
             ("xsel.freeze_n", "{vdd}"), ("xdivmux.xfa.s", "{vdd}"), ("xdivmux.xfb.s", "{vdd}")]
    nodes += [(f"xsel.{flop}", "0") for flop in ("ua", "ub", "ta", "tb")]
    nodes += [(f"xsel.{flop}_n", "{vdd}") for flop in ("ua", "ub", "ta", "tb")]
    for loop in "ab":
        nodes += [(f"xpfd{loop}.qup", "0"), (f"xpfd{loop}.qdn", "0"),
                  (f"xdet{loop}.uflag", "0"), (f"xdet{loop}.dflag", "0")]
    lines = []
    for index in range(0, len(nodes), 4):
        chunk = " ".join(f"v({node})={value}" for node, value in nodes[index:index + 4])
        lines.append((".ic " if index == 0 else "+ ") + chunk)
    return lines


# measurement

def clock_of(data, loop, inverted):
    return data[f"v({CLOCKS[loop][1 if inverted else 0]})"]


def window(data, start, stop):
    keep = (data["time"] >= start) & (data["time"] <= stop)
    return {name: values[keep] for name, values in data.items()}


def path_delay(t, out, clock, level):
    """Median delay from the selected clock's rising edges to the output's."""
    out_edges = crossings(t, out, level, "rise")
    clock_edges = crossings(t, clock, level, "rise")
    out_edges = out_edges[out_edges > clock_edges[0]] if clock_edges.size else out_edges[:0]
    if out_edges.size < 2:
        raise ValueError("fewer than two output edges behind the selected clock")
    previous = np.searchsorted(clock_edges, out_edges) - 1
    return float(np.median(out_edges - clock_edges[previous]))


def case_figures(data, case, vdd):
    """Periods from the flip to the first rising output edge from the healthy loop, as the
    switchover row counts them, and the flip's phase after the healthy clock's rising edge."""
    level = vdd / 2
    t_all = data["time"]
    if t_all[-1] < case.end - 1e-3 * PERIOD:
        raise ValueError(f"run ended at {t_all[-1]:.4g} s, before the case's end at {case.end:.4g} s")
    before = window(data, case.start - 2 * PERIOD, case.flip)
    selected_a = case.faulty == "a"
    sel_level = before["v(sel)"][-1] > level
    if sel_level == selected_a:
        raise ValueError(f"flip at {case.flip:.4g} s: loop {case.faulty} is not selected before it")
    pol_before = before["v(pol)"][-1] > level
    delay = path_delay(before["time"], before["v(clk_out)"], clock_of(before, case.faulty, pol_before), level)

    after = window(data, case.flip, case.end)
    t = after["time"]
    out = after["v(clk_out)"]
    healthy_true = crossings(t_all, clock_of(data, case.healthy, False), level, "rise")
    earlier = healthy_true[healthy_true <= case.flip]
    if earlier.size == 0:
        raise ValueError("no healthy clock edge before the flip")
    phase = case.flip - earlier[-1]

    moved = crossings(t, after["v(sel)"], level, "rise" if selected_a else "fall")
    switched = moved.size > 0 and (after["v(sel)"][-1] > level) != sel_level
    if switched:
        healthy = clock_of(after, case.healthy, after["v(pol)"][-1] > level)
        shifted = np.interp(t - delay, t, healthy)
        aligned = switchover_periods(t, out, shifted, case.flip, PERIOD, level, TOLERANCE)
        rises = crossings(t, out, level, "rise")
        later = rises[rises > moved[-1]]
        if later.size == 0:
            raise ValueError(f"flip at {case.flip:.4g} s: no output edge after the handover")
        by_sel = (later[0] - case.flip) / PERIOD
        periods = max(aligned, by_sel)
    else:
        periods = (case.end - case.flip) / PERIOD
    return {"periods": periods, "phase_ps": phase * 1e12, "switched": int(switched), "delay_ps": delay * 1e12}


def chain(data, case, vdd):
    """Times along the fault path of one case, in ps from the flip."""
    level = vdd / 2
    t = data["time"]
    faulty, healthy = case.faulty, case.healthy
    flag = f"v({case.flop}w_{faulty})"
    steps = [(f"v({case.flop}_{faulty})", "rise"), (flag, "rise"), (f"v(xsel.fault_{faulty})", "rise"),
             (f"v(xsel.late_{faulty})", "rise"),
             ("v(xsel.req)", "rise" if faulty == "a" else "fall"),
             ("v(xsel.req_d1)" if faulty == "a" else "v(xsel.req_d)", "fall")]
    names = ["pfd", "flag", "fault", "window", "latch", "request"]
    found = {}
    for name, (node, edge) in zip(names, steps):
        times = crossings(t, data[node], level, edge)
        times = times[(times >= case.flip) & (times < case.end)]
        if times.size == 0:
            raise ValueError(f"flip at {case.flip:.4g} s: {node} has no {edge} edge")
        found[name] = (times[0] - case.flip) * 1e12
    return found


def reference_loss(data, start, stop, vdd):
    """Both loops flagged with the reference gone: the selection must stay and the freeze set."""
    level = vdd / 2
    part = window(data, start, stop)
    t = part["time"]
    flags = {}
    for loop in "ab":
        rises = crossings(t, part[f"v(dnw_{loop})"], level, "rise")
        if rises.size == 0:
            raise ValueError(f"loop {loop} raised no DN flag after the reference stopped")
        flags[loop] = rises[0]
    sel = part["v(sel)"]
    return {
        "reference_loss_switched": int((sel[0] > level) != (sel[-1] > level) or np.any(np.abs(sel - sel[0]) > level)),
        "reference_loss_freeze": int(part["v(freeze)"][-1] > level),
        "reference_loss_holds": int(part["v(hold_a)"][-1] > level) + int(part["v(hold_b)"][-1] > level),
        "reference_loss_flag_skew_ps": abs(flags["a"] - flags["b"]) * 1e12,
    }


def false_flags(data, cases, vdd):
    """Flags of the healthy loop raised inside any case."""
    level = vdd / 2
    count = 0
    for case in cases:
        part = window(data, case.start, case.end)
        for flag in ("upw", "dnw"):
            count += int(np.any(part[f"v({flag}_{case.healthy})"] > level))
    return count


def combine(results):
    """Worst latency over every case and the phase it came at."""
    if not results:
        raise ValueError("no flip case")
    worst = max(results, key=lambda item: item[1]["periods"])
    return {
        "flip_periods": worst[1]["periods"],
        "flip_worst_phase_ps": worst[1]["phase_ps"],
        "flip_worst_flop_dn": int(worst[0].flop == "dn"),
        "flip_worst_from_b": int(worst[0].faulty == "b"),
        "flip_handovers_missed": sum(1 - figures["switched"] for _, figures in results),
    }


# runs

def run_flop(corner, flop, shape, reference=False):
    cases = plan(flop)
    stop = cases[-1].end + (SPACING if reference else 0.0)
    name = f"flip_{flop}"
    text = deck(corner, name, cases, shape, stop, reference_stops=cases[-1].start if reference else None)
    cpu = run_ngspice(corner, name, text)
    data = read_table(corner.folder / f"{name}.dat", need=SAVED)
    results = [(case, case_figures(data, case, corner.vdd)) for case in cases]
    extra = {"false_flags": false_flags(data, cases, corner.vdd)}
    extra["chains"] = [chain(data, case, corner.vdd) for case in cases]
    if reference:
        extra.update(reference_loss(data, cases[-1].end, stop, corner.vdd))
    return results, extra, cpu


def sweep(corner):
    """Every flip case at this corner: the figures, each case's figures and the CPU of each run."""
    phase_t, clk, clkb, period, record_cpu = record(corner)
    shape = (phase_t, clk, clkb)
    runs = characterise.side_by_side(lambda: run_flop(corner, "up", shape),
                                     lambda: run_flop(corner, "dn", shape, reference=True))
    results = [item for run in runs for item in run[0]]
    figures = combine(results)
    figures["false_flags"] = sum(run[1]["false_flags"] for run in runs)
    for key in ("reference_loss_switched", "reference_loss_freeze", "reference_loss_holds",
                "reference_loss_flag_skew_ps"):
        figures[key] = runs[1][1][key]
    chains = [item for run in runs for item in run[1]["chains"]]
    for name in chains[0]:
        figures[f"chain_{name}_ps"] = float(np.median([found[name] for found in chains]))
    figures["window_ps"] = float(np.median([found["window"] - found["fault"] for found in chains]))
    figures["path_ps"] = float(np.median([found["delay_ps"] for _, found in results]))
    figures["ring_period_ps"] = period * 1e12
    figures["record_cpu_s"] = record_cpu
    figures["flip_up_cpu_s"] = runs[0][2]
    figures["flip_dn_cpu_s"] = runs[1][2]
    figures["cpu_s"] = record_cpu + runs[0][2] + runs[1][2]
    return figures, results


def main():
    corner = Corner.from_environment()
    figures, results = sweep(corner)
    for case, found in results:
        note(corner, f"{case.flop} flop of {case.faulty}, phase {found['phase_ps']:.1f} ps: "
                     f"{found['periods']:.3f} periods")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["flip_handovers_missed"] or figures["false_flags"] or figures["reference_loss_switched"] \
            or not figures["reference_loss_freeze"]:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
