"""Lock of one whole transistor loop at a corner, and its comparison with the model."""

import math
import os
import re
import subprocess
from functools import partial
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from isetwin import characterise, measure, model, stimulus

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "lock.sp"

N = 16
TARGET_HZ = 4.0e9
STEP_S = 0.2e-9
STOP_S = 160e-9
FINE_STEP_S = 1e-12

# At 4 ps the first 25 ns moved the reference edges by 1.14 ps (tt) and the divided edges by 1.70 ps
# (slow) against a 1 ps run, and the run stopped at 0.39 ns at fast, so the main run stays at 3 ps.
MAX_STEP_S = 3e-12

# A strike is read as the difference of two runs. At 3 ps their time points part after the strike
# and the edges of the two runs scatter by 0.2 ps against each other, so the strike runs use 2 ps.
STRIKE_STEP_S = 2e-12

# The start runs stop this long after the first divided edge is due, before the late reference edge.
START_AFTER_DIV = 0.4e-9

T_START = 1e-9
LOCK_COUNT = 32
LAST = 10
GROUP = 5

NSEL = {10: (0, 0), 12: (1, 0), 14: (0, 1), 16: (1, 1)}

# The operating point converges from some ring states and not others, and which ones changes with
# the corner and the codes. The first is the template's own line, the others replace it in turn.
RING_STARTS = (
    "+ v(xl.r0p)={vdd} v(xl.r0n)={vdd-0.3} v(xl.r2p)={vdd} v(xl.r2n)={vdd-0.3}",
    "+ v(xl.r1p)={vdd} v(xl.r1n)={vdd-0.3} v(xl.r3p)={vdd} v(xl.r3n)={vdd-0.3}",
    "+ v(xl.r0p)={vdd-0.05} v(xl.r0n)={vdd-0.3} v(xl.r2p)={vdd-0.05} v(xl.r2n)={vdd-0.3}",
)


# codes

def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def kvco_at(fit, band, vctrl):
    """Slope of the band's fitted tuning curve at vctrl, in Hz/V."""
    entry = next((b for b in fit["bands"] if b["band"] == band), None)
    if entry is None:
        raise ValueError(f"band {band} not in the fit")
    v = np.asarray(entry["vctrl"], dtype=float)
    f = np.asarray(entry["f_hz"], dtype=float)
    if v.size < 2 or v.size != f.size:
        raise ValueError(f"band {band}: need two or more (vctrl, f) points")
    order = min(2, v.size - 1)
    slope = np.polyder(np.polyfit(v, f, order))
    kvco = float(np.polyval(slope, vctrl))
    if not kvco > 0:
        raise ValueError(f"band {band}: KVCO {kvco:g} Hz/V at {vctrl:.4f} V is not positive")
    return kvco


def loop_at(fit, codes):
    """The model's loop at the corner, with the fit's KVCO in the chosen band."""
    kvco = codes["kvco"] if "kvco" in codes else kvco_at(fit, codes["band"], codes["vctrl"])
    return model.Loop(icp=float(fit["icp_a"][codes["icp"]]), kvco=kvco,
                      n=codes["n"], r=float(fit["r_ohm"]), c1=float(fit["c1_f"]), c2=float(fit["c2_f"]),
                      f_ref=1.0 / float(fit["tref_s"]), v0=codes["vctrl"])


def pick(fit):
    return normalise_codes(characterise.pick_codes(fit, N, TARGET_HZ))


def normalise_codes(codes):
    out = {"band": int(codes["band"]), "vctrl": float(codes["vctrl"]), "icp": int(codes["icp_code"]),
           "n": int(codes.get("n", N))}
    if "kvco" in codes:
        out["kvco"] = float(codes["kvco"])
    if not 0 <= out["band"] <= 15 or not 0 <= out["icp"] <= 15 or out["n"] not in NSEL:
        raise ValueError(f"codes out of range: {codes}")
    return out


# deck and ngspice

def deck_text(values, header, netlist, template=TEMPLATE, start=0):
    lines = Path(template).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    if body.count(RING_STARTS[0]) != 1:
        raise ValueError("the template's ring start line is not the expected one")
    body = body.replace(RING_STARTS[0], RING_STARTS[start])
    used = set(re.findall(r"@(\w+)@", body))
    if used != set(values):
        raise ValueError(f"deck values {sorted(set(values) ^ used)} given but not used, or used but not given")
    for name, value in values.items():
        body = body.replace(f"@{name}@", value if isinstance(value, str) else f"{value:.12g}")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def deck_values(codes, **overrides):
    band = bits(codes["band"], 4)
    icp = bits(codes["icp"], 4)
    n0, n1 = NSEL[codes["n"]]
    values = {f"band{k}": band[k] for k in range(4)}
    values.update({f"icp{k}": icp[k] for k in range(4)})
    values.update(n0=n0, n1=n1, vlock=codes["vctrl"], vzero=codes["vctrl"], tshift=0.0, tarm=1.0, hold=0, tstop=STOP_S,
                  tmax=MAX_STEP_S, ring_source="0", filter_source="0")
    strikes = {name: overrides.pop(name) for name in ("qring", "tring", "qfilter", "tfilter") if name in overrides}
    unknown = set(overrides) - set(values)
    if unknown:
        raise ValueError(f"unknown deck values {sorted(unknown)}")
    values.update(overrides)
    for target in ("ring", "filter"):
        charge, when = strikes.get(f"q{target}", 0.0), strikes.get(f"t{target}")
        if charge:
            if when is None:
                raise ValueError(f"a {target} strike needs its time")
            values[f"{target}_source"] = stimulus.strike_pwl(charge, when)
    return values


class OperatingPointError(RuntimeError):
    pass


def ngspice(folder, name, text):
    """Run one deck in folder; returns its CPU seconds. A run that did not finish raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    code, cpu = characterise.run_process(["ngspice", "-b", deck.name, "-o", log.name], folder, subprocess.DEVNULL)
    text = log.read_text(errors="replace") if log.is_file() else ""
    # ngspice can stop early and still exit 0, so the log must show the deck's last echo
    trouble = [line for line in text.splitlines()
               if re.search(r"timestep too small|^error|aborted|simulation interrupted", line, re.I)]
    if code != 0 or trouble or "lock_done = 1" not in text:
        detail = "; ".join(trouble[:3]) or f"exit {code}, no lock_done line"
        failure = OperatingPointError if "operating point could not be simulated" in text else RuntimeError
        error = failure(f"{deck}: ngspice run failed ({detail})")
        error.cpu = cpu
        raise error
    return cpu


def converged(folder, name, values, header, netlist, first=0):
    """Run the deck from the first ring start whose operating point converges; returns (start, CPU seconds)."""
    spent = 0.0
    for start in range(first, len(RING_STARTS)):
        try:
            return start, spent + ngspice(folder, name, deck_text(values, header, netlist, start=start))
        except OperatingPointError as error:
            spent += error.cpu
    raise RuntimeError(f"{folder}: no ring start gives an operating point")


# edges and pulses

def paired_errors(ref_edges, div_edges, t_ref, t_stop, skip_first=True):
    """Divided minus reference edge for every reference edge, the release edge skipped.

    Every reference edge must have exactly one divided edge within half a reference period (an
    edge whose window runs past the stop may have none), every divided edge must belong to one,
    and the last one compared must lie within a reference period of the stop.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    window = t_ref / 2
    candidates = ref_edges[1:] if skip_first else ref_edges
    if candidates.size == 0:
        raise ValueError(f"{ref_edges.size} reference edges")
    compared, errors = [], []
    for edge in candidates:
        near = div_edges[np.abs(div_edges - edge) < window]
        if near.size == 0 and edge + window > t_stop:
            break
        if near.size != 1:
            raise ValueError(f"reference edge at {edge * 1e9:.3f} ns has {near.size} divided edges")
        compared.append(edge)
        errors.append(near[0] - edge)
    if not compared:
        raise ValueError("no reference edge to compare")
    compared = np.array(compared)
    counted = div_edges[div_edges > compared[0] - window]
    if counted.size != compared.size:
        raise ValueError(f"{counted.size} divided edges against {compared.size} reference edges")
    if t_stop - compared[-1] > t_ref:
        raise ValueError(f"last compared edge at {compared[-1] * 1e9:.3f} ns, "
                         f"more than a reference period before the stop at {t_stop * 1e9:.3f} ns")
    return compared, np.array(errors)


def lock_figures(times, errors):
    if errors.size < LAST + 1:
        raise ValueError(f"{errors.size} compared edges, need {LAST + 1}")
    last = errors[-LAST:]
    return {
        "initial_phase_error_ps": errors[0] * 1e12,
        "phase_error_ps": float(np.max(np.abs(last))) * 1e12,
        "drift_ps": abs(float(np.mean(last[GROUP:]) - np.mean(last[:GROUP]))) * 1e12,
        "mean_phase_error_ps": float(np.mean(last)) * 1e12,
        "compared_edges": errors.size,
    }


def pulses(t, v, level, open_end=False):
    """(start, width) of every high pulse that starts and ends inside the trace, and with open_end
    also the one still high at its end, up to the last point."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    out = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            out.append((rise, later[0] - rise))
        elif open_end:
            out.append((rise, t[-1] - rise))
    return np.array(out).reshape(-1, 2)


def widest_by_cycle(ref_times, t_ref, *pulse_sets):
    """Widest pulse of any set that starts within half a period of each reference edge."""
    widest = np.zeros(len(ref_times))
    for starts_widths in pulse_sets:
        for start, width in starts_widths:
            k = np.flatnonzero(np.abs(ref_times - start) < t_ref / 2)
            if k.size:
                widest[k[0]] = max(widest[k[0]], width)
    return widest


def rule_arm_cycle(widest, threshold, count=LOCK_COUNT):
    """Index of the compared cycle at which the lock detector has seen count clean cycles, or None."""
    clean = 0
    for k, width in enumerate(widest):
        clean = clean + 1 if width <= threshold else 0
        if clean == count:
            return k
    return None


def unmatched(t, pulse, other, level, open_end=False):
    """(start, width) of every stretch where pulse is high and other is low, the part of a PFD
    pulse that the pulse detector times."""
    lone = np.where((np.asarray(pulse) > level) & (np.asarray(other) <= level), 1.0, 0.0)
    return pulses(t, lone, 0.5, open_end)


def delay_threshold(t, pulse, other, delayed, level, open_end=False):
    """Median delay from the start of pulse's unmatched part to its delayed copy's rise, over the
    unmatched parts the copy follows while they last."""
    late = measure.crossings(t, delayed, level, "rise")
    delays = []
    for start, width in unmatched(t, pulse, other, level, open_end):
        after = late[late > start]
        if after.size and after[0] - start <= width:
            delays.append(after[0] - start)
    return float(np.median(delays)) if delays else math.nan


# model start and comparison

def start_state(clk_edges, release, first_div):
    """Ring frequency over the first divided period, where the pump is off, and its time span."""
    inside = clk_edges[(clk_edges > release) & (clk_edges < first_div)]
    if inside.size < 4:
        raise ValueError(f"{inside.size} ring edges in the first divided period")
    return (inside.size - 1) / (inside[-1] - inside[0])


def model_track(loop, first_error, f_start, cycles):
    """The model's errors from the transistors' start: the ring frequency before the pump first acts,
    and the start phase that reproduces the first compared error."""
    offset = (f_start - loop.n * loop.f_ref) / loop.kvco

    # The pump runs between the first two compared edges, so the free start phase differs from
    # the first error by the pump's own pull on that edge.
    def first(phase):
        return model.simulate(loop, 1, phase_error=phase, vctrl_offset=offset).errors[0] - first_error

    limit = 0.45 * loop.t_ref
    phase = brentq(first, -limit, limit, xtol=1e-16)
    return model.simulate(loop, cycles, phase_error=phase, vctrl_offset=offset).errors


def step_error_pct(transistor, modelled, step=STEP_S):
    transistor = np.asarray(transistor, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if transistor.shape != modelled.shape or transistor.size == 0:
        raise ValueError("tracks differ in length or are empty")
    return 100.0 * float(np.max(np.abs(transistor - modelled))) / step


# the run

def environment():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    return header, netlist


def read_run(folder, vdd, stop):
    data = measure.read_table(Path(folder) / "lock.dat",
                              need=["time", "v(ref)", "v(div)", "v(clk)", "v(xl.up)", "v(xl.dn)"])
    level = vdd / 2
    t = data["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise ValueError(f"run ended at {t[-1] * 1e9:.3f} ns, before its stop at {stop * 1e9:.3f} ns")
    return {
        "data": data,
        "t": t,
        "ref": measure.crossings(t, data["v(ref)"], level, "rise"),
        "div": measure.crossings(t, data["v(div)"], level, "rise"),
        "clk": measure.crossings(t, data["v(clk)"], level, "rise"),
    }


def prerun(codes, folder, header, netlist, vdd, t_ref, step=MAX_STEP_S, first=0):
    """Short run with the second reference edge 1 ns late: the free first divided edge, the start
    frequency and the pulse detector's delay (the lone DN).

    The run stops before the late edge, so the lone DN is still high at its end and is timed open.
    """
    stop = T_START + t_ref + START_AFTER_DIV
    values = deck_values(codes, tshift=1e-9, tstop=stop, tmax=step)
    start, cpu = converged(folder, "lock", values, header, netlist, first)
    run = read_run(folder, vdd, stop)
    t, data = run["t"], run["data"]
    release = run["ref"][0]
    first = run["div"][run["div"] > release + t_ref / 2]
    if first.size == 0:
        raise ValueError("no divided edge after the release in the short run")
    return {
        "release": release,
        "first_div": first[0],
        "f_start": start_state(run["clk"], release, first[0]),
        "threshold": delay_threshold(t, data["v(xl.dn)"], data["v(xl.up)"], data["v(xl.xpulse.dnd)"], vdd / 2,
                                     open_end=True),
        "start": start,
        "cpu": cpu,
        "points": t.size,
    }


def start_runs(codes, folder, header, netlist, vdd, t_ref, steps):
    """Short runs at each of steps (run name: maximum step) side by side, the fine step first.

    Every run searches the ring starts from the first one. The operating point does not depend on
    the step, so they all land on the fine run's start. One that lands on an earlier start is run
    again from the fine run's, because that is where it would have begun after the fine run.
    """
    names = list(steps)
    runs = dict(zip(names, characterise.side_by_side(
        *[partial(prerun, codes, folder / name, header, netlist, vdd, t_ref, steps[name]) for name in names])))
    fine = runs[names[0]]
    for name in names[1:]:
        if runs[name]["start"] < fine["start"]:
            spent = runs[name]["cpu"]
            runs[name] = prerun(codes, folder / name, header, netlist, vdd, t_ref, steps[name], fine["start"])
            runs[name]["cpu"] += spent
    return runs


def frequency_at_step(fine, coarse, step):
    """Start frequency at another maximum step, from the fine and coarse runs.

    The period error of trapezoidal steps grows with the square of the step, which the start runs
    of the last sign-off run followed within 1.5 % of the 1 to 3 ps difference at every corner.
    """
    (fine_step, f_fine), (coarse_step, f_coarse) = fine, coarse
    if not 0 < fine_step < coarse_step:
        raise ValueError(f"steps {fine_step:g} and {coarse_step:g} s are not fine then coarse")
    share = (step ** 2 - fine_step ** 2) / (coarse_step ** 2 - fine_step ** 2)
    return f_fine + share * (f_coarse - f_fine)


def locked_state(codes, f_at_step, f_lock, kvco):
    """Settled start for the strike runs: Vctrl and the zero where the ring at the strike step runs
    at f_lock, and no phase error."""
    if not kvco > 0:
        raise ValueError(f"KVCO {kvco:g} Hz/V is not positive")
    vctrl = codes["vctrl"] + (f_lock - f_at_step) / kvco
    return {"vctrl": vctrl, "zero": vctrl, "error": 0.0}


def step_trim(fine, coarse, kvco):
    """Vctrl that brings the ring of the coarse-step run back to the start frequency of the fine one.

    Trapezoidal steps lengthen the ring's period in proportion to the square of the step, so a
    coarse run starts slow by a fixed share that a small rise of the preset takes out.
    """
    if not kvco > 0:
        raise ValueError(f"KVCO {kvco:g} Hz/V is not positive")
    return (fine["f_start"] - coarse["f_start"]) / kvco


def planned_arm(loop, pre, first_error, horizon, margin=2):
    """Compared cycle after which arm rises: the model's lock count plus a margin, or None.

    The detector times only the unmatched part of a pulse, which in the model is the phase error.
    """
    track = model_track(loop, first_error, pre["f_start"], horizon)
    widths = np.abs(track)
    k = rule_arm_cycle(widths, pre["threshold"])
    return None if k is None else k + margin


def run(fit, workdir, codes=None, stop=STOP_S, strike=True, step=MAX_STEP_S):
    if strike and not step > FINE_STEP_S:
        raise ValueError("the strike runs take their step's frequency from a coarse start run")
    header, netlist = environment()
    codes = normalise_codes(codes) if codes is not None else pick(fit)
    vdd = float(fit["vdd"])
    t_ref = float(fit["tref_s"])
    loop = loop_at(fit, codes)
    folder = Path(workdir)
    figures = {"band": codes["band"], "icp_code": codes["icp"], "vctrl_preset_v": codes["vctrl"],
               "kvco_ghz_per_v": loop.kvco / 1e9, "icp_ua": loop.icp * 1e6}

    # The start is read at the fine step. A coarser step runs the ring slow, so the long run's
    # preset is raised by the Vctrl that gives it the fine run's start frequency.
    steps = {"lock_start": FINE_STEP_S}
    if step > FINE_STEP_S:
        steps["lock_start_coarse"] = step
    starts = start_runs(codes, folder, header, netlist, vdd, t_ref, steps)
    pre = starts["lock_start"]
    figures.update(start_cpu_s=pre["cpu"], start_points=pre["points"])
    trim = 0.0
    if step > FINE_STEP_S:
        coarse = starts["lock_start_coarse"]
        trim = step_trim(pre, coarse, loop.kvco)
        figures.update(start_coarse_cpu_s=coarse["cpu"], start_coarse_points=coarse["points"])
        figures["step_slowdown_pct"] = 100 * (1 - coarse["f_start"] / pre["f_start"])
    figures["vctrl_trim_mv"] = 1e3 * trim
    tshift = pre["first_div"] - STEP_S - pre["release"] - t_ref
    figures["ring_start"] = pre["start"]

    # Arm once the lock count would be full and run on for LAST armed cycles, so the lock rows are
    # judged on the armed loop. The run stops 0.6 of a period after its last compared edge.
    cycles = round((stop - pre["release"] - tshift - 0.6 * t_ref) / t_ref)
    arm = planned_arm(loop, pre, STEP_S, 2 * cycles)
    if arm is not None:
        cycles = max(cycles, arm + LAST + 1)
    stop = pre["release"] + cycles * t_ref + tshift + 0.6 * t_ref
    tarm = pre["release"] + (arm + 1) * t_ref + tshift + t_ref / 2 if arm is not None else 1.0
    preset = codes["vctrl"] + trim

    def main_run():
        values = deck_values(codes, vlock=preset, vzero=preset, tshift=tshift, tarm=tarm, tstop=stop, tmax=step)
        _, cpu = converged(folder / "lock", "lock", values, header, netlist, pre["start"])
        main = read_run(folder / "lock", vdd, stop)
        found = judge(main, t_ref, vdd, tarm, loop)
        write_track(folder / "lock" / "track.csv", main, tarm)
        return {**found, "main_cpu_s": cpu, "main_points": main["t"].size}

    # The strikes start from a settled loop whose Vctrl is read from the start runs, so they run
    # beside the long run instead of after it.
    def strike_runs():
        f_strike = frequency_at_step((FINE_STEP_S, pre["f_start"]), (step, coarse["f_start"]), STRIKE_STEP_S)
        locked = locked_state(codes, f_strike, loop.n * loop.f_ref, loop.kvco)
        return strikes(fit, codes, loop, folder / "strike", header, netlist, pre, locked)

    if strike:
        found, struck = characterise.side_by_side(main_run, strike_runs)
        figures.update(found)
        figures.update(struck)
    else:
        figures.update(main_run())
    figures["cpu_s"] = sum(value for name, value in figures.items() if name.endswith("_cpu_s"))
    return figures


def write_track(path, run, tarm):
    """Per-cycle errors of the transistors and the model, for the datasheet plot."""
    lines = [f"# written by isetwin.lockrun; arm at {tarm:.6e} s", "time_s transistor_s model_s"]
    lines += [f"{t:.6e} {e:.6e} {m:.6e}" for t, e, m in zip(run["times"], run["errors"], run["model_errors"])]
    Path(path).write_text("\n".join(lines) + "\n")


def read_track(path):
    text = Path(path).read_text().splitlines()
    match = re.search(r"arm at (\S+) s", text[0])
    if not match or text[1].split() != ["time_s", "transistor_s", "model_s"]:
        raise ValueError(f"{path}: not a lock track")
    values = np.array([[float(x) for x in line.split()] for line in text[2:] if line.strip()])
    if values.ndim != 2 or values.shape[1] != 3 or values.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two rows of three numbers")
    return float(match.group(1)), values[:, 0], values[:, 1], values[:, 2]


def judge(run, t_ref, vdd, tarm, loop):
    t, data = run["t"], run["data"]
    level = vdd / 2
    times, errors = paired_errors(run["ref"], run["div"], t_ref, t[-1])
    figures = lock_figures(times, errors)

    up, dn = data["v(xl.up)"], data["v(xl.dn)"]
    widest = widest_by_cycle(times, t_ref, unmatched(t, up, dn, level), unmatched(t, dn, up, level))
    threshold = np.nanmedian([delay_threshold(t, up, dn, data["v(xl.xpulse.upd)"], level),
                              delay_threshold(t, dn, up, data["v(xl.xpulse.dnd)"], level)])
    if not np.isfinite(threshold):
        raise ValueError("no pulse wide enough to read the pulse detector's delay")
    rule = rule_arm_cycle(widest, threshold)
    armed = times > tarm
    figures["pulse_threshold_ps"] = threshold * 1e12
    figures["rule_lock_cycle"] = rule if rule is not None else -1
    figures["armed_cycles"] = int(np.count_nonzero(armed))
    if np.any(armed):
        # An early arm is reported, not refused: it can only add flags and gate the pump.
        filled = rule if rule is not None else times.size
        figures["arm_early_cycles"] = max(0, filled - int(np.count_nonzero(times < tarm)) + 1)
        after = t > tarm + 0.1e-9
        figures["armed_flags"] = sum(int(np.any(data[name][after] > level)) for name in ("v(upw)", "v(dnw)", "v(ckf)"))
        # An unmatched part shorter than the run's time step can fall between two saved points and
        # read as zero (fast), so the widest is taken as at least the largest step while armed.
        resolution = float(np.max(np.diff(t[after])))
        widest_armed = max(float(np.max(widest[armed])), resolution)
        figures["unmatched_resolution_ps"] = resolution * 1e12
        figures["widest_locked_unmatched_ps"] = widest_armed * 1e12
        figures["pulse_margin"] = threshold / widest_armed

    release = run["ref"][0]
    f_start = start_state(run["clk"], release, times[0] + errors[0])
    track = model_track(loop, errors[0], f_start, errors.size)
    figures["start_frequency_error_pct"] = 100 * (f_start / (loop.n * loop.f_ref) - 1)
    figures["step_error_pct"] = step_error_pct(errors, track)
    run["model_errors"] = track
    run["times"], run["errors"] = times, errors
    return figures


# strikes on the locked loop

Q_STRIKE = 0.3e-15
STRIKE_CYCLE = 1
STRIKE_AFTER = 3

# The ring strike's displacement peaks at the first compared edge after it, and its largest
# difference from the model fell within the first two at every corner, so its run stops one
# cycle sooner. The filter strike still rises at the third edge at slow.
RING_AFTER = 2

# The current's charge is centred about tau after its onset, so the onset leads the node's crossing.
STRIKE_LEAD = 15e-12


def falling_crossing(t, v, near):
    """Mid-swing falling crossing of a ring node nearest the time near."""
    window = (t > near - 0.3e-9) & (t < near + 0.3e-9)
    mid = 0.5 * (v[window].max() + v[window].min())
    falls = measure.crossings(t[window], v[window], mid, "fall")
    if falls.size == 0:
        raise ValueError(f"no falling edge of the struck node near {near * 1e9:.3f} ns")
    return float(falls[np.argmin(np.abs(falls - near))])


def displacement_error_pct(transistor, modelled):
    """Largest difference of the two displacement tracks as a share of the model's largest displacement."""
    transistor = np.asarray(transistor, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if transistor.shape != modelled.shape or transistor.size == 0:
        raise ValueError("displacement tracks differ in length or are empty")
    scale = float(np.max(np.abs(modelled)))
    if not scale > 0:
        raise ValueError("the model shows no displacement")
    return 100.0 * float(np.max(np.abs(transistor - modelled))) / scale


def strikes(fit, codes, loop, folder, header, netlist, pre, locked):
    """Ring and filter strikes of Q_STRIKE on the loop started in lock, each against a clean run.

    locked holds the start state: vctrl and zero (C1) in volts and the phase error. Returns the
    figures, the CPU seconds of each run among them.
    """
    vdd = float(fit["vdd"])
    t_ref = loop.t_ref
    f_lock = loop.n * loop.f_ref

    # the free first divided edge moves with the start frequency, 16 ring periods of it
    first_div = pre["first_div"] + loop.n * (1 / f_lock - 1 / pre["f_start"])
    tshift = first_div - locked["error"] - pre["release"] - t_ref

    def stop_after(after):
        return pre["release"] + (STRIKE_CYCLE + 1 + after) * t_ref + tshift + 0.6 * t_ref

    stop = stop_after(STRIKE_AFTER)
    ring_stop = stop_after(RING_AFTER)
    mid_cycle = pre["release"] + (STRIKE_CYCLE + 1) * t_ref + tshift + t_ref / 2
    base = dict(vlock=locked["vctrl"], vzero=locked["zero"], tshift=tshift, tstop=stop, tmax=STRIKE_STEP_S)
    codes = dict(codes, vctrl=locked["vctrl"])

    def clean_then_ring():
        start, clean_cpu = converged(folder / "clean", "lock", deck_values(codes, **base), header, netlist,
                                     pre["start"])
        clean = read_run(folder / "clean", vdd, stop)
        t_ring = falling_crossing(clean["t"], clean["data"]["v(xl.r1p)"], mid_cycle)
        ring_cpu = ngspice(folder / "ring", "lock", deck_text(
            deck_values(codes, qring=Q_STRIKE, tring=t_ring - STRIKE_LEAD, **dict(base, tstop=ring_stop)),
            header, netlist, start=start))
        return start, clean_cpu, ring_cpu, clean, t_ring

    def filter_run(start):
        return ngspice(folder / "filter", "lock", deck_text(
            deck_values(codes, qfilter=Q_STRIKE, tfilter=mid_cycle, **base), header, netlist, start=start))

    def filter_guess():
        try:
            return filter_run(pre["start"]), None
        except RuntimeError as error:
            return getattr(error, "cpu", 0.0), error

    # The filter run needs only the clean run's ring start, which is nearly always the start run's,
    # so it goes beside the clean run from that start and is run again if the clean run moved on.
    (start, clean_cpu, ring_cpu, clean, t_ring), (filter_cpu, filter_error) = characterise.side_by_side(
        clean_then_ring, filter_guess)
    if start != pre["start"]:
        filter_cpu += filter_run(start)
    elif filter_error is not None:
        raise filter_error

    times, errors = paired_errors(clean["ref"], clean["div"], t_ref, stop)
    after = times > mid_cycle
    model_clean = model.simulate(loop, times.size, phase_error=errors[0]).errors
    kick = model.ring_strike_phase(Q_STRIKE, fit["vswing_v"], fit["cnode_f"]) / (2 * math.pi)
    figures = {"strike_vctrl_v": locked["vctrl"], "strike_clean_cpu_s": clean_cpu, "strike_ring_cpu_s": ring_cpu,
               "strike_filter_cpu_s": filter_cpu, "strike_clean_points": clean["t"].size}
    for name, end, kicks in (("ring", ring_stop, {"ring_kicks": [(t_ring - times[0], kick)]}),
                             ("filter", stop, {"filter_kicks": [(mid_cycle - times[0], Q_STRIKE)]})):
        struck = read_run(folder / name, vdd, end)
        _, struck_errors = paired_errors(struck["ref"], struck["div"], t_ref, end)
        count = struck_errors.size
        if count > errors.size or count <= np.count_nonzero(~after):
            raise ValueError(f"{name} strike run: {count} compared edges against {errors.size} clean ones")
        moved = (struck_errors - errors[:count])[after[:count]]
        modelled = (model.simulate(loop, times.size, phase_error=errors[0], **kicks).errors
                    - model_clean)[:count][after[:count]]
        figures[f"{name}_strike_ps"] = float(moved[np.argmax(np.abs(moved))]) * 1e12
        figures[f"{name}_strike_model_ps"] = float(modelled[np.argmax(np.abs(modelled))]) * 1e12
        figures[f"{name}_strike_error_pct"] = displacement_error_pct(moved, modelled)
    return figures


# step check

EDGES = ("ref", "div", "clk")


def edges_moved(fine, coarse, t_ref, until):
    """Largest shift of every reference, divided and ring edge, and of every divided minus
    reference error, between two runs of one deck up to until, in seconds.

    Both runs must have the same edges before until, so a lost or extra edge fails.
    """
    moved = {}
    for key in EDGES:
        a, b = (np.asarray(run[key], dtype=float) for run in (fine, coarse))
        a, b = a[a < until], b[b < until]
        if a.size != b.size or a.size == 0:
            raise ValueError(f"{key} edges before {until * 1e9:.3f} ns differ in number: {a.size} and {b.size}")
        moved[f"{key}_edge_s"] = float(np.max(np.abs(a - b)))
    errors = []
    for run in (fine, coarse):
        ref = run["ref"][run["ref"] < until]
        errors.append(paired_errors(ref, run["div"][run["div"] < ref[-1] + t_ref / 2], t_ref, ref[-1] + t_ref / 2)[1])
    if errors[0].size != errors[1].size:
        raise ValueError(f"{errors[0].size} and {errors[1].size} compared edges before {until * 1e9:.3f} ns")
    moved["error_s"] = float(np.max(np.abs(errors[0] - errors[1])))
    return moved


def step_check(fit, workdir, codes=None, stop=26e-9, steps=(FINE_STEP_S, MAX_STEP_S)):
    """Largest shift of every edge between the fine step and a coarse one, each run trimmed as the
    lock run trims it, in seconds, with the CPU of each run."""
    header, netlist = environment()
    codes = normalise_codes(codes) if codes is not None else pick(fit)
    vdd = float(fit["vdd"])
    t_ref = float(fit["tref_s"])
    kvco = loop_at(fit, codes).kvco
    folder = Path(workdir)
    starts = start_runs(codes, folder, header, netlist, vdd, t_ref,
                        {f"start_{step * 1e12:g}ps": step for step in steps})
    fine_start = starts[f"start_{steps[0] * 1e12:g}ps"]
    tshift = fine_start["first_div"] - STEP_S - fine_start["release"] - t_ref
    runs, cpu = [], {}
    for step in steps:
        name = f"step_{step * 1e12:g}ps"
        preset = codes["vctrl"] + step_trim(fine_start, starts[f"start_{step * 1e12:g}ps"], kvco)
        values = deck_values(codes, vlock=preset, vzero=preset, tshift=tshift, tstop=stop, tmax=step)
        cpu[name] = ngspice(folder / name, "lock", deck_text(values, header, netlist, start=fine_start["start"]))
        runs.append(read_run(folder / name, vdd, stop))
    return {**edges_moved(runs[0], runs[1], t_ref, stop - t_ref / 2), "cpu_s": cpu}
