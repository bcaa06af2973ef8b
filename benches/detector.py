"""Strike sensor and clock detector on one ring at 4.0 GHz, and two lone clock detectors."""

import sys
from dataclasses import dataclass
from functools import partial

import numpy as np

from benches.wholeip import Corner, note, run_ngspice
from isetwin import detector
from isetwin.characterise import side_by_side
from isetwin.measure import read_table


@dataclass(frozen=True)
class Ring:
    label: str
    band: int
    vctrl: dict


# band 13 at 4.0 GHz, Vctrl from each corner's fit file
RING_4G = Ring("4.0 GHz", 13, {"tt": 0.333, "slow": 0.347, "fast": 0.349})

STEP = 1e-12
TCLK = 250e-12
WINDOW = 200e-12

# Strike current: a 1 ps rise, then the 15 ps decay from 2 ps on, which carries the charge of
# 16 ps at the amplitude. A 0.1 ps rise fell between 1 ps time points, so the charge the circuit
# got hung on where the time grid fell (4.90 to 5.09 fC for 5 fC at fast).
TAU = 15e-12
RISE = 1e-12
FALL_AT = 2e-12
SPAN = FALL_AT + TAU - RISE

# The sensor's mean starts from 0 V with a 0.4 ns time constant (tt) and is still 8 to 12 mV off
# its final value at 1.05 ns, so the first pause waits until it has settled. The ring runs clean
# up to it.
CLEAN_FROM = 0.95e-9
FIRST_PAUSE = 4.0e-9

# pause to earliest strike, holding the clear pulse and 65 ps of quiet flags
LEAD = 150e-12
CLEAR_WIDTH = 40e-12

# Whole ring periods from a strike to the next one. A 5 fC strike moves the mean by up to 3 mV,
# and it must be back within RESIDUAL before the next strike lands. At slow three periods left
# up to 0.86 mV.
SETTLE = {"large": 4, "small": 2}
RESIDUAL = 0.5e-3
CHARGE_TOLERANCE = 0.01

# The next pause comes this much of a period ahead of the next timing, so that the clear fits
# and a strike's own phase jump (13 to 14 ps at tt) does not push its successor a period later.
MARGIN = 3 / 16

PLAN = detector.strike_plan(5e-15, 16) + detector.strike_plan(0.3e-15, 4)

SAVED = ["v(r1p)", "v(r1n)", "v(ckf)", "v(trip)", "v(clr)", "i(vprobe)",
         "v(xstrike.mref)", "v(xstrike.mlow)"]
LONE_SAVED = ["v(clean_ckf)", "v(step_ckf)"]


def includes(corner, netlist=None):
    return [f".include {corner.header}", f".include {netlist or corner.netlist}"]


def bias_lines(ring, corner):
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vctrl vctrls 0 {ring.vctrl[corner.name]}",
        "Rctrl vctrls vctrl 100",
        "Cctrl vctrl 0 {0.3p*cscale}",
    ]
    for bit in range(4):
        lines.append(f"Rb{bit} {'vdd' if (ring.band >> bit) & 1 else '0'} band{bit} 1k")
    return lines + ["Xbias vctrl vbn vbp vdd 0 vcobias"]


def ring_lines():
    band = "band0 band1 band2 band3"
    return [
        f"Xr0 r3n r3p r0p r0n vbn vbp {band} vdd 0 delaycell",
        f"Xr1 r0p r0n r1p r1n vbn vbp {band} vdd 0 delaycell",
        f"Xr2 r1p r1n r2p r2n vbn vbp {band} vdd 0 delaycell",
        f"Xr3 r2p r2n r3p r3n vbn vbp {band} vdd 0 delaycell",
        "Xstrike r0p r0n r1p r1n r2p r2n r3p r3n trip vdd 0 strike",
        "Xd2s r3p r3n clk clkb vdd 0 d2s",
        f"Xline r3p r3n dlp dln vbn vbp {band} vdd 0 delayline",
        f"Xclkdet clk dlp dln vbn vbp {band} trip clr ckf vdd 0 clkdet",
        "",
        "* loads of clk and clkb in the loop: divider, selector and mux inputs",
        "Rrst rst 0 1k",
        "Xtspc clk rst half halfb vdd 0 tspc",
        "Cclk clk 0 1f",
        "Cclkb clkb 0 2f",
        "Cckf ckf 0 0.5f",
    ]


def strike_control(plan, name, vdd, stop, first_pause):
    """Every strike of plan in one transient.

    Before each strike the run pauses, finds the ring's last edge, clears the flags and places the
    strike at its timing after a later edge. It then runs on for SETTLE periods to the next pause.
    """
    counted = max(1, min(4, int((first_pause - 0.3e-9) / TCLK) - 1))
    lines = [
        ".control",
        "set num_threads=1",
        "",
        "* Strike times are printed, because echo rounds them to 1 ps late in the run.",
        "set numdgt=12",
        f"save {' '.join(SAVED)}",
        f"stop when time > {first_pause:g}",
        f"tran {STEP:g} {stop:g} uic",
        "",
        "* ring period over the last clean periods",
        f"meas tran clean_first when v(r1p)=v(r1n) rise=1 from={first_pause - (counted + 1.5) * TCLK:g}",
        f"meas tran clean_last when v(r1p)=v(r1n) rise={counted + 1} from={first_pause - (counted + 1.5) * TCLK:g}",
        f"let period = (clean_last - clean_first) / {counted}",
    ]
    for index, strike in enumerate(plan):
        amplitude = strike.sign * strike.charge / SPAN
        following = plan[(index + 1) % len(plan)]
        periods = SETTLE["small" if strike.small else "large"]
        periods += (following.fraction - strike.fraction) % 1.0 - MARGIN
        lines += [
            "",
            f"* strike {index}: {strike.charge * 1e15:g} fC, sign {strike.sign:+d}, at {strike.fraction:g} of the period",
            "let now = time[length(time) - 1]",
            "let from = now - 1.05 * period",
            f"meas tran edge_{index} when v(r1p)=v(r1n) rise=1 from=$&from",
            f"let cycles = floor((now + {LEAD:g} - edge_{index}) / period - {strike.fraction:g}) + 1",
            f"let strike_{index} = edge_{index} + (cycles + {strike.fraction:g}) * period",
            f"print strike_{index}",
            f"let fall = strike_{index} + {FALL_AT:g}",
            "let clear = now + 5p",
            f"alter @vclr[pulse] = [ 0 {vdd:g} $&clear 20p 20p {CLEAR_WIDTH:g} 1 ]",
            f"alter @istrike[exp] = [ 0 {amplitude:.6g} $&strike_{index} {RISE:g} $&fall {TAU:g} ]",
            f"let next = strike_{index} + {periods:g} * period - {LEAD:g}",
            "delete all",
            "stop when time > $&next",
            "resume",
        ]
    lines += [
        "",
        "rusage time",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat {' '.join(SAVED)}",
        f'echo "{name}_done"',
        ".endc",
        ".end",
    ]
    return lines


def strike_deck(corner, ring, plan, name, netlist=None, first_pause=FIRST_PAUSE):
    stop = first_pause + LEAD + 1.2 * TCLK * sum(SETTLE["small" if s.small else "large"] + 1 for s in plan)
    lines = [f"* detector strikes on one ring at {ring.label}", *includes(corner, netlist), ""]
    lines += bias_lines(ring, corner) + [""] + ring_lines() + [
        "",
        "* strike on r1p, placed by the control block (a positive peak pulls the node down)",
        "Vprobe r1p struck 0",
        "Istrike struck 0 exp(0 0 1 1p 1.002 15p)",
        "",
        "* flags cleared through start-up, then before every strike",
        "Vclr clrs 0 PULSE({vdd} 0 0.9n 20p 20p 1 2)",
        "Rclr clrs clr 1k",
        "",
        "* The ring's operating point does not converge from its balance point, nor does the line's,",
        "* so one node of each is held and the run starts from these values.",
        ".ic v(r0p)={vdd} v(xline.d4p)={vdd}",
        ".options method=trap klu rshunt=1e9 reltol=1e-3",
        "",
    ]
    return "\n".join(lines + strike_control(plan, name, corner.vdd, stop, first_pause)) + "\n"


def clock_pwl(node, step_at, start_high):
    """Clock with 20 ps edges from 10 ps on, every edge from step_at on late by T/4."""
    low, high = ("{vdd}", "0") if start_high else ("0", "{vdd}")
    level = low
    points = [f"0 {level}"]
    edge = 10e-12
    while edge < 3.99e-9:
        at = edge + (TCLK / 4 if edge >= step_at else 0.0)
        following = high if level == low else low
        points += [f"{at * 1e12:.2f}p {level}", f"{(at + 20e-12) * 1e12:.2f}p {following}"]
        level = following
        edge += TCLK / 2
    rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return [f"V{node} {node} 0 PWL("] + [f"+ {row}" for row in rows] + ["+ )"]


def lone_deck(corner, ring, name, netlist=None):
    band = "band0 band1 band2 band3"
    lines = [f"* two lone clock detectors on the ring bias at {ring.label}", *includes(corner, netlist), ""]
    lines += bias_lines(ring, corner) + [
        "",
        "Vclr clrs 0 PWL(0 {vdd} 0.9n {vdd} 0.92n 0)",
        "Rclr clrs clr 1k",
        "",
        "* A clean clock, which serves as its own copy one period later, and a clock whose edges are",
        "* late by T/4 from 2 ns on, with its copy stepping one period later.",
        "Vcc cc 0 PULSE({vdd} 0 10p 20p 20p 105p 250p)",
        "Vccn ccn 0 PULSE(0 {vdd} 10p 20p 20p 105p 250p)",
        *clock_pwl("cs", 2e-9, True),
        *clock_pwl("csn", 2e-9, False),
        *clock_pwl("ds", 2e-9 + TCLK, True),
        *clock_pwl("dsn", 2e-9 + TCLK, False),
        "",
        "* Each clock passes kit inverters, a ring stage and, for the loop clock, the loop's d2s, so",
        "* the clock and its copy arrive as they do from the ring and the delay line.",
    ]
    for label, clock, copy in (("clean", "cc", "cc"), ("step", "cs", "ds")):
        lines += [
            f"X{label}1 0 vdd {clock} {label}_p INVx2_ASAP7_75t_R",
            f"X{label}2 0 vdd {clock}n {label}_n INVx2_ASAP7_75t_R",
            f"X{label}s {label}_p {label}_n {label}_rp {label}_rn vbn vbp {band} vdd 0 delaycell",
            f"X{label}d {label}_rp {label}_rn {label}_clk {label}_clkb vdd 0 d2s",
            f"X{label}3 0 vdd {copy} {label}_cp INVx2_ASAP7_75t_R",
            f"X{label}4 0 vdd {copy}n {label}_cn INVx2_ASAP7_75t_R",
            f"X{label}c {label}_cp {label}_cn {label}_dlp {label}_dln vbn vbp {band} vdd 0 delaycell",
            f"X{label} {label}_clk {label}_dlp {label}_dln vbn vbp {band} quiet clr {label}_ckf vdd 0 clkdet",
        ]
    lines += [
        "",
        "* no strike sensor on these two",
        "Rquiet quiet 0 1k",
        ".options method=trap klu rshunt=1e9 reltol=1e-3",
        "",
        ".control",
        "set num_threads=1",
        f"save {' '.join(LONE_SAVED)}",
        f"tran {STEP:g} 4n uic",
        "rusage time",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat {' '.join(LONE_SAVED)}",
        f'echo "{name}_done"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lone_figures(data, vdd):
    """Flags of the lone clock detectors: clean at the end, stepped before and after its step."""
    t = data["time"]
    if t[-1] < 3.95e-9:
        raise ValueError(f"the lone run ends at {t[-1]:.4g} s")
    high = vdd / 2
    clean_end = np.interp(3.95e-9, t, data["v(clean_ckf)"]) > high
    step_before = np.interp(1.95e-9, t, data["v(step_ckf)"]) > high
    step_end = np.interp(3.95e-9, t, data["v(step_ckf)"]) > high
    return int(clean_end) + int(step_before), int(not step_end)


def strike_results(data, log_text, plan, vdd, first_pause=FIRST_PAUSE):
    """Timings, flag delays and the state at every strike of a shared run."""
    t = data["time"]
    level = vdd / 2
    onsets = detector.struck_times(log_text, len(plan))
    if t[-1] < onsets[-1] + WINDOW:
        raise ValueError(f"the run ends at {t[-1]:.4g} s, inside the last strike's window")

    for onset, strike in zip(onsets, plan):
        charge = strike.sign * detector.charge_between(t, data["i(vprobe)"], onset - STEP, onset + 10 * TAU)
        if abs(charge / strike.charge - 1) > CHARGE_TOLERANCE:
            raise ValueError(f"the strike at {onset:.4g} s delivers {charge * 1e15:.3f} fC")

    edges = detector.ring_edges(t, data["v(r1p)"], data["v(r1n)"])
    period = detector.ring_period(edges, first_pause - 6 * TCLK, first_pause)
    fractions = detector.timing_fractions(edges, onsets, period)
    delays = detector.flag_delays(t, data["v(ckf)"], level, onsets, WINDOW)

    released = detector.releases_before(t, data["v(clr)"], level, onsets)
    before = detector.highest_between(t, data["v(ckf)"], released + 10e-12, onsets)
    trip = np.interp(onsets, t, data["v(trip)"])
    baseline = {name: detector.mean_over(t, data[f"v(xstrike.{name})"], first_pause - 2 * period, first_pause)
                for name in ("mref", "mlow")}
    residual = np.max([np.abs(detector.residuals(t, data[f"v(xstrike.{name})"], onsets, period, baseline[name]))
                       for name in baseline], axis=0)

    clean = (t >= CLEAN_FROM) & (t <= first_pause)
    return {
        "period": period,
        "clean_flag": bool(np.any(data["v(ckf)"][clean] > level)),
        "onsets": onsets,
        "fractions": fractions,
        "delays": delays,
        "quiet_before": before < level,
        "trip_low": trip < level,
        "residual": residual,
    }


def check_recovery(results, plan):
    """Every strike must land on cleared flags and a settled sensor mean."""
    problems = []
    for index, strike in enumerate(plan):
        if not results["quiet_before"][index] or not results["trip_low"][index]:
            problems.append(f"strike {index}: a flag is high between the clear and the strike")
        if results["residual"][index] > RESIDUAL:
            problems.append(f"strike {index}: the sensor mean is {results['residual'][index] * 1e3:.2f} mV off")
    if problems:
        raise RuntimeError("; ".join(problems))


def log_strikes(corner, name, results, plan):
    note(corner, f"{name}: ring period {results['period'] * 1e12:.2f} ps")
    for index, strike in enumerate(plan):
        delay = results["delays"][index]
        flag = "none" if np.isnan(delay) else f"{delay * 1e12:.1f} ps"
        timing = strike.fraction + ((results["fractions"][index] - strike.fraction + 0.5) % 1.0 - 0.5)
        note(corner, f"{name} strike {index}: {strike.charge * 1e15:g} fC sign {strike.sign:+d} at "
                     f"{results['onsets'][index] * 1e9:.4f} ns, timing {timing:.4f} (planned "
                     f"{strike.fraction:.4f}), flag {flag}, mean off by {results['residual'][index] * 1e3:.3f} mV")
    for charge in sorted({strike.charge for strike in plan}, reverse=True):
        for sign in (1, -1):
            chosen = [index for index, strike in enumerate(plan) if strike.charge == charge and strike.sign == sign]
            if not chosen:
                continue
            gap = detector.largest_gap(results["fractions"][chosen])
            note(corner, f"{name} {charge * 1e15:g} fC sign {sign:+d}: largest gap between timings {gap:.4f} of the period")


def lone_run(corner, ring, name="lone", netlist=None):
    cpu = run_ngspice(corner, name, lone_deck(corner, ring, name, netlist))
    data = read_table(corner.folder / f"{name}.dat", need=["time", *LONE_SAVED])
    return cpu, lone_figures(data, corner.vdd)


def strike_run(corner, ring, plan, name="strikes", netlist=None, first_pause=FIRST_PAUSE):
    cpu = run_ngspice(corner, name, strike_deck(corner, ring, plan, name, netlist, first_pause))
    data = read_table(corner.folder / f"{name}.dat", need=["time", *SAVED])
    log_text = (corner.folder / f"{name}.log").read_text(errors="replace")
    results = strike_results(data, log_text, plan, corner.vdd, first_pause)
    log_strikes(corner, name, results, plan)
    return cpu, results


def main():
    corner = Corner.from_environment()

    (cpu, (lone_flags, step_missed)), (more, results) = side_by_side(
        partial(lone_run, corner, RING_4G), partial(strike_run, corner, RING_4G, PLAN))
    note(corner, f"ngspice CPU {cpu + more:.1f} s, lone run {cpu:.1f} s, strike run {more:.1f} s")
    check_recovery(results, PLAN)

    figures = {
        "freq_ghz": 1e-9 / results["period"],
        "clean_flags": int(results["clean_flag"]) + lone_flags,
        "step_missed": step_missed,
        **detector.strike_figures(PLAN, results["delays"]),
        "cpu_s": cpu + more,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
