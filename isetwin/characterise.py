"""Block characterisation at one corner, the fit file, and the codes by the logic's own rule."""

import json
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from isetwin import measure

ROOT = Path(__file__).resolve().parents[1]
PUMP_TABLE = ROOT / "rtl" / "pump_table.svh"

F_REF = 250e6
T_REF = 1 / F_REF
DIVIDERS = (10, 12, 14, 16)
BANDS = 16
CODES = 16

# control range of a lock, as in the vco bench
VCTRL_MIN, VCTRL_MAX = 0.25, 0.50

# ring runs
STEP = 2e-12
SETTLE = 1.0e-9
PERIODS = 3
EXTRA_NODE_C = 1e-15


@dataclass(frozen=True)
class RingTiming:
    step: float = STEP
    settle: float = SETTLE
    periods: int = PERIODS
    spare: float = 1.0
    start: int = 0

    def stop(self, frequency):
        """End of a run that holds the periods after the settle whatever the ring's phase there."""
        return self.settle + (self.periods + self.spare) / frequency


FULL = RingTiming()

# The band grid times one period from 0.7 ns on. In the 1.0 ns runs at tt, slow and fast that period
# was within 0.06 % of the frequency they gave, and bands 0 to 7 at fast settle slowest. A spare of 1.1
# periods keeps a point whose period is a little longer than its band's estimate from being run again
# longer. The 3 ps step runs the ring slow, so the grid carries a correction measured at 2 ps on a few
# of its points. The grid starts from one held node with KLU and the firmer shunt, because from the
# first start 19 of the 64 points at fast failed their first time point, and with the points that
# stopped part way the retries took 426 of the characterisation's 1007 CPU seconds there.
GRID = RingTiming(step=3e-12, settle=0.7e-9, periods=1, spare=1.1, start=3)

KEYS = ("generated_by", "corner", "vdd", "temp", "rscale", "cscale", "wire_scale", "tref_s",
        "vctrl_min", "vctrl_max", "search_vctrl", "bands", "icp_a", "r_ohm", "c1_f", "c2_f",
        "pfd_reset_s", "div_delay_s", "restart_offset_s", "vswing_v", "cnode_f")

SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"interrupted due to error|Timestep too small|no such command|"
                         r"Unable to open input file|^Undefined parameter|Too (few|many) parameters for subcircuit",
                         re.I | re.M)


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wire_scale: float
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("CORNER", "VDD", "TEMP", "RSCALE", "CSCALE", "WIRE_SCALE", "HEADER", "NETLIST")
                   if not environ.get("SIGNOFF_" + name)]
        if missing:
            raise ValueError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " not set")
        corner = cls(name=environ["SIGNOFF_CORNER"], vdd=float(environ["SIGNOFF_VDD"]),
                     temp=float(environ["SIGNOFF_TEMP"]), rscale=float(environ["SIGNOFF_RSCALE"]),
                     cscale=float(environ["SIGNOFF_CSCALE"]), wire_scale=float(environ["SIGNOFF_WIRE_SCALE"]),
                     header=Path(environ["SIGNOFF_HEADER"]), netlist=Path(environ["SIGNOFF_NETLIST"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise ValueError(f"{path}: no such file")
        return corner


# ngspice

# Independent runs of a bench go side by side, one thread each, and never more than this many at
# once (ISETWIN_WORKERS sets fewer). The ring bands are always split into RING_PARTS runs, so the
# files and figures do not depend on the number of workers.
WORKERS = int(os.environ.get("ISETWIN_WORKERS", "3"))
RING_PARTS = 3
SLOTS = threading.BoundedSemaphore(WORKERS)


def run_process(command, cwd, out, timeout=None):
    """Run a command in one of the bench's slots; returns its exit code and its own CPU seconds.

    We reap the child with wait4 so that its CPU time is its own even while other runs of the
    bench end beside it.
    """
    expired = threading.Event()
    with SLOTS:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, expire) if timeout else None
        if timer:
            timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            if timer:
                timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise subprocess.TimeoutExpired(command, timeout)
    return process.returncode, usage.ru_utime + usage.ru_stime


def side_by_side(*calls):
    """Results of the calls, made in threads WORKERS at a time, in the order given.

    Every call runs to its end before the first failure, in that order, is raised.
    """
    if not calls:
        return []
    with ThreadPoolExecutor(max_workers=min(WORKERS, len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
        wait(futures)
    for future in futures:
        if future.exception() is not None:
            raise future.exception()
    return [future.result() for future in futures]


class Spice:
    """Runs decks in one folder, side by side where the caller asks, and keeps the CPU time they took."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        self.lock = threading.Lock()

    def run(self, name, body, minutes=20):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(f"* {name} at {self.corner.name}, characterisation of the model bench\n"
                        f".include {self.corner.header}\n.include {self.corner.netlist}\n{body}\n.end\n")
        with open(log, "w") as out:
            code, cpu = run_process(["ngspice", "-b", deck.name], self.folder, out, timeout=60 * minutes)
        with self.lock:
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu

        # ngspice can stop on an error and still exit 0
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if SPICE_ERROR.search(line)]
        if code != 0 or errors or "run_done" not in text:
            reason = errors[0] if errors else f"exit code {code}, no end marker"
            raise RuntimeError(f"{log}: {reason.strip()}")
        return text

    def table(self, name, need=()):
        return measure.read_table(self.folder / name, need=need)


def printed(text, name):
    """Value of an `echo name = value` line in a log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise ValueError(f"no line '{name} = ' in the log")
    value = float(found[-1])
    if not np.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


# ring

RING = """\
.param level={level} b0v=1 b1v=1 b2v=1 b3v=1 cextra=0
Vdd vdd 0 {{vdd}}

* vctrl through the filter's shunt capacitor
Vctrl vsrc 0 {{level}}
Rctrl vsrc vctrl 100
Cctrl vctrl 0 {{0.3p*cscale}}

* band code through 1 kohm
Vb0 b0s 0 {{b0v*vdd}}
Vb1 b1s 0 {{b1v*vdd}}
Vb2 b2s 0 {{b2v*vdd}}
Vb3 b3s 0 {{b3v*vdd}}
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Rb3 b3s band3 1k

* ring with its loads as in the loop
Xbias vctrl vbn vbp vdd 0 vcobias
Xr0 r3n r3p r0p r0n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xr1 r0p r0n r1p r1n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xr2 r1p r1n r2p r2n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xr3 r2p r2n r3p r3n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xstrike r0p r0n r1p r1n r2p r2n r3p r3n trip vdd 0 strike
Xd2s r3p r3n clk clkb vdd 0 d2s

* Only the delay line's first stage loads the ring, so two stages stand in for the line.
Xline r3p r3n line1p line1n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xline2 line1p line1n line2p line2n vbn vbp band0 band1 band2 band3 vdd 0 delaycell

* clk into the divider, both outputs into the first stage of the clock mux
Rrst rst 0 1k
Xtspc clk rst half halfb vdd 0 tspc
Xmux clk muxa vdd 0 clkmux_stage r=2k
Xmuxb clkb muxb vdd 0 clkmux_stage r=2k

* extra load on every ring node, for the node capacitance
Cx0p r0p 0 {{cextra}}
Cx0n r0n 0 {{cextra}}
Cx1p r1p 0 {{cextra}}
Cx1n r1n 0 {{cextra}}
Cx2p r2p 0 {{cextra}}
Cx2n r2n 0 {{cextra}}
Cx3p r3p 0 {{cextra}}
Cx3n r3n 0 {{cextra}}
{extra}
{start}
.options method=trap
* A weak shunt gives the devices' floating internal nodes a DC path.
.options {options}
"""

RING_SAVED = "v(r3p) v(r3n) v(r0p) v(r0n)"

# Starting states of the ring. The operating point of a few band and Vctrl pairs fails from the
# first (band 0 at 0.50 V at tt, band 15 at 0.50 V at slow, first bank) and passes from another.
# The last, one held node with KLU and a 1 Gohm shunt, is the vco bench's start for the gate bank.
RING_STARTS = (
    (".ic v(r0p)={vdd} v(r0n)={vdd-0.3} v(r2p)={vdd} v(r2n)={vdd-0.3}", "rshunt=1e14"),
    (".ic v(r0p)={vdd-0.05} v(r0n)={vdd-0.3} v(r2p)={vdd-0.05} v(r2n)={vdd-0.3}", "rshunt=1e14"),
    (".ic v(r1p)={vdd} v(r1n)={vdd-0.3} v(r3p)={vdd} v(r3n)={vdd-0.3}", "rshunt=1e14"),
    (".ic v(r0p)={vdd}", "klu rshunt=1e9"),
)


@dataclass(frozen=True)
class RingPoint:
    band: int
    vctrl: float
    stop: float
    cextra: float = 0.0


def ring_control(points, name, saved=RING_SAVED, step=STEP, indices=None):
    lines = [".control", "set wr_vecnames", "set wr_singlescale"]
    for index, point in zip(indices or range(len(points)), points):
        bits = [(point.band >> bit) & 1 for bit in range(4)]
        lines += [f"alterparam level = {point.vctrl:.6f}", f"alterparam cextra = {point.cextra:.4g}"]
        lines += [f"alterparam b{bit}v = {value}" for bit, value in enumerate(bits)]
        lines += ["reset", f"save {saved}", f"tran {step:.3g} {point.stop:.4g} 0 {step:.3g}",
                  f"wrdata {name}_{index}.dat {saved}", "destroy all"]
    lines += ["echo run_done", ".endc"]
    return "\n".join(lines)


def ring_body(level, extra="", start=0):
    ic, options = RING_STARTS[start]
    return RING.format(level=level, extra=extra, start=ic, options=options)


def ring_deck(points, name, extra="", saved=RING_SAVED, step=STEP, start=0, indices=None):
    return ring_body(points[0].vctrl, extra, start) + ring_control(points, name, saved, step, indices)


def ring_frequency(t, diff, start, periods=PERIODS):
    """Mean frequency of the differential ring output over the whole periods after start."""
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < periods + 1:
        raise ValueError(f"{max(edges.size - 1, 0)} whole periods after {start:g} s, need {periods}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def ring_point(data, stop, timing=FULL):
    t = data["time"]
    if t[-1] < 0.999 * stop:
        raise ValueError(f"ring run ended at {t[-1]:.4g} s, before {stop:.4g} s")
    frequency = ring_frequency(t, data["v(r3p)"] - data["v(r3n)"], timing.settle, timing.periods)
    node = data["v(r0p)"][t >= timing.settle]
    return {"f": frequency, "swing": float(node.max() - node.min())}


# Retries of a point that fails: other starting states, then a 1 ps step. With the gate-capacitor
# bank a few band and Vctrl pairs stop with "Timestep too small" at 2 ps and run through at 1 ps.
def retries(step=STEP, first=0):
    others = tuple((start, step) for start in range(len(RING_STARTS)) if start != first)
    return others + ((3, 1e-12), (0, 1e-12))


def complete(path, stop):
    if not path.is_file():
        return False
    data = measure.read_table(path, need=["v(r3p)", "v(r3n)", "v(r0p)"])
    return data["time"][-1] >= 0.999 * stop


def run_alone(spice, name, point, timing=FULL, started=False):
    """A failed point run alone until one of the retries runs through.

    At fast a 3 ps run can stop part way with "Timestep too small" after its operating point was
    found, so a point that stopped part way tries its own start at STEP first.
    """
    attempts = retries(timing.step, timing.start)
    if started and timing.step > STEP:
        attempts = ((timing.start, STEP),) + attempts
    for start, step in attempts:
        label = f"{name}_{start}_{round(step * 1e12)}p"
        try:
            spice.run(label, ring_deck([point], label, step=step, start=start))
        except RuntimeError:
            continue
        path = spice.folder / f"{label}_0.dat"
        if complete(path, point.stop):
            return path, step
    raise RuntimeError(f"ring at band {point.band} and {point.vctrl:.4f} V: no retry runs through")


def run_ring(spice, name, points, parts=1, strict=True, timing=FULL):
    """Frequency and swing at each point, from parts ngspice runs side by side.

    Each run takes every parts-th point and writes NAME_K.dat for point K, so the split leaves the
    files and the figures as one run would. A point that fails is run again alone as retries lists,
    but when no point at all wrote its table the call fails at once, unless strict is off.
    A point short of whole periods is run again longer. Each result names the step it ran at.
    """
    for stale in spice.folder.glob(f"{name}_*.dat"):
        stale.unlink()

    def run_part(part):
        indices = list(range(part, len(points), parts))
        deck = name if parts == 1 else f"{name}_part{part}"
        try:
            spice.run(deck, ring_deck([points[k] for k in indices], name, step=timing.step, start=timing.start,
                                      indices=indices))
        except RuntimeError as error:
            return error
        return None

    # a failed point leaves no table and is run again below, but a run that wrote none at all fails
    errors = side_by_side(*[partial(run_part, part) for part in range(min(parts, len(points)))])
    paths = {index: spice.folder / f"{name}_{index}.dat" for index in range(len(points))}
    failures = [error for error in errors if error]
    if strict and failures and not any(path.is_file() for path in paths.values()):
        raise failures[0]
    failed = [index for index, point in enumerate(points) if not complete(paths[index], point.stop)]
    again = side_by_side(*[partial(run_alone, spice, f"{name}_alone_{index}", points[index], timing,
                                   paths[index].is_file()) for index in failed])
    steps = {index: timing.step for index in range(len(points))}
    for index, (path, step) in zip(failed, again):
        paths[index], steps[index] = path, step

    results, short = {}, []
    for index, point in enumerate(points):
        try:
            results[index] = {**ring_point(measure.read_table(paths[index], need=["v(r3p)", "v(r3n)", "v(r0p)"]),
                                           point.stop, timing), "step": steps[index]}
        except ValueError as error:
            if "whole periods" not in str(error):
                raise
            short.append(index)

    def run_longer(index):
        point = points[index]
        longer = RingPoint(point.band, point.vctrl, 2.5 * point.stop, point.cextra)
        spice.run(f"{name}_longer_{index}", ring_deck([longer], f"{name}_longer_{index}", step=timing.step,
                                                      start=timing.start))
        return {**ring_point(spice.table(f"{name}_longer_{index}_0.dat"), longer.stop, timing), "step": timing.step}

    results.update(zip(short, side_by_side(*[partial(run_longer, index) for index in short])))
    return [results[index] for index in range(len(points))]


def stop_for(frequency, timing=FULL):
    return timing.stop(frequency)


def ring_ends(spice, levels, timing=FULL):
    """The slowest and fastest bands at the lowest level, run long enough for any ring we expect."""
    periods = timing.periods + timing.spare + 0.3
    return run_ring(spice, "ring_ends", [RingPoint(0, levels[0], timing.settle + periods / 0.8e9),
                                         RingPoint(BANDS - 1, levels[0], timing.settle + periods / 2e9)],
                    parts=2, timing=timing)


def stops_between(ends, timing=FULL):
    """Stop time of each band's ring runs, with the period interpolated between the end bands.

    Each band runs for the period it has at the lowest level, which is long for the higher ones.
    """
    period_low, period_high = 1 / ends[0]["f"], 1 / ends[1]["f"]
    return [stop_for(1 / (period_low + (period_high - period_low) * band / (BANDS - 1)), timing)
            for band in range(BANDS)]


def band_stops(spice, levels, timing=FULL):
    return stops_between(ring_ends(spice, levels, timing), timing)


# grid points run again at STEP for the grid's step correction, as (band, level index)
STEP_CHECKS = ((BANDS // 4, 1), (BANDS - 4, 3))


def step_coefficient(coarse, fine):
    """Mean a of f(h) = f0 (1 - a h^2 f0^2) over pairs of runs of the same points at two steps.

    coarse and fine are ring results with their frequency and step. Trapezoidal integration runs a
    ring slow by a fraction that grows as the square of the step over its stage delay, so one a
    holds for every band, level and step. Pairs at one step tell nothing and are left out.
    """
    if len(coarse) != len(fine):
        raise ValueError(f"need pairs of runs, got {len(coarse)} coarse and {len(fine)} fine")
    values = [(slow["f"] / quick["f"] - 1) / (quick["f"] ** 2 * (quick["step"] ** 2 - slow["step"] ** 2))
              for quick, slow in zip(coarse, fine) if quick["step"] != slow["step"]]
    if not values:
        raise ValueError("no pair of runs at two steps for the step correction")
    return float(np.mean(values))


def at_step(result, coefficient, step=STEP):
    """Frequency of a ring result moved to the given step."""
    return result["f"] * (1 + coefficient * (result["step"] ** 2 - step ** 2) * result["f"] ** 2)


def measure_bands(spice, levels, timing=FULL):
    """Ring frequency of every band at each Vctrl level, moved to STEP where the grid runs coarser.

    Returns the bands and the step correction's coefficient (zero when every point ran at STEP).
    """
    ends = ring_ends(spice, levels, timing)
    stops = stops_between(ends, timing)
    points = [RingPoint(band, level, stops[band]) for band in range(BANDS) for level in levels]

    # the end bands' runs are grid points already
    first, last = 0, (BANDS - 1) * len(levels)
    rest = [index for index in range(len(points)) if index not in (first, last)]
    checks = [band * len(levels) + level for band, level in STEP_CHECKS] if timing.step != STEP else []
    grid = [points[index] for index in rest]
    calls = [partial(run_ring, spice, "ring_bands", grid, parts=RING_PARTS, timing=timing)]
    if checks:
        calls.append(partial(run_ring, spice, "ring_check", [points[index] for index in checks],
                             timing=RingTiming(STEP, timing.settle, timing.periods, timing.spare, timing.start)))
    found = side_by_side(*calls)
    results = {first: ends[0], last: ends[1], **dict(zip(rest, found[0]))}
    coefficient = step_coefficient([results[index] for index in checks], found[1]) if checks else 0.0

    bands = []
    for band in range(BANDS):
        chunk = [results[band * len(levels) + k] for k in range(len(levels))]
        bands.append({"band": band, "vctrl": [float(v) for v in levels],
                      "f_hz": [at_step(point, coefficient) for point in chunk],
                      "f_run_hz": [point["f"] for point in chunk], "step_s": [point["step"] for point in chunk],
                      "swing_v": [point["swing"] for point in chunk]})
    return bands, coefficient


def node_capacitance(f_bare, f_loaded, extra):
    """Ring node capacitance from the frequency with and without extra on every node (f C constant)."""
    if not f_bare > f_loaded > 0:
        raise ValueError(f"extra load did not slow the ring: {f_bare:g} Hz bare, {f_loaded:g} Hz loaded")
    return extra * f_loaded / (f_bare - f_loaded)


# pump

PUMP = """\
.param code=0 vc={vctrl}
Vdd vdd 0 {{vdd}}

* switch requests through 200 ohm with 20 ps edges: UP alone, then DN alone
Vup ups 0 pwl(0 0 {t1} 0 {t1e} {{vdd}} {t2} {{vdd}} {t2e} 0)
Vupb upbs 0 pwl(0 {{vdd}} {t1} {{vdd}} {t1e} 0 {t2} 0 {t2e} {{vdd}})
Vdn dns 0 pwl(0 0 {t3} 0 {t3e} {{vdd}} {t4} {{vdd}} {t4e} 0)
Vdnb dnbs 0 pwl(0 {{vdd}} {t3} {{vdd}} {t3e} 0 {t4} 0 {t4e} {{vdd}})
Rup ups up 200
Rupb upbs upb 200
Rdn dns dn 200
Rdnb dnbs dnb 200

* code and controls through 1 kohm
Vi0 i0s 0 {{vdd*(code%2)}}
Vi1 i1s 0 {{vdd*(floor(code/2)%2)}}
Vi2 i2s 0 {{vdd*(floor(code/4)%2)}}
Vi3 i3s 0 {{vdd*(floor(code/8)%2)}}
Ri0 i0s icp0 1k
Ri1 i1s icp1 1k
Ri2 i2s icp2 1k
Ri3 i3s icp3 1k
Roff off 0 1k
Rpre preset 0 1k

* vctrl held through a sense resistor, with the filter and the ring bias as its load
Vc vcs 0 {{vc}}
Rsense vcs vctrl 10
Xdut up upb dn dnb off preset icp0 icp1 icp2 icp3 vctrl vdd 0 pump
Xfilter vctrl 0 filter
Xbias vctrl vbn vbp vdd 0 vcobias
.options method=trap
"""

PUMP_TIMES = {"t1": 0.3e-9, "t2": 1.3e-9, "t3": 1.6e-9, "t4": 2.6e-9, "stop": 2.8e-9}
PUMP_WINDOWS = {"up": (0.75e-9, 1.3e-9), "dn": (2.05e-9, 2.6e-9)}


def pump_deck(cases):
    """cases: (code, vctrl) pairs; each run writes the sense current to pump_K.dat."""
    times = {name: f"{value:.4g}" for name, value in PUMP_TIMES.items()}
    times.update({name + "e": f"{PUMP_TIMES[name] + 20e-12:.4g}" for name in ("t1", "t2", "t3", "t4")})
    lines = [PUMP.format(vctrl=cases[0][1], **times), ".control", "set wr_vecnames", "set wr_singlescale"]
    for index, (code, vctrl) in enumerate(cases):
        lines += [f"alterparam code = {code}", f"alterparam vc = {vctrl:.6f}", "reset", "save v(vcs) v(vctrl)",
                  f"tran 2p {PUMP_TIMES['stop']:.4g} 0 5p", f"wrdata pump_{index}.dat v(vcs) v(vctrl)", "destroy all"]
    lines += ["echo run_done", ".endc"]
    return "\n".join(lines)


def window_mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3 or t[-1] < stop:
        raise ValueError(f"too few samples from {start:g} to {stop:g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def pump_currents(data):
    """UP and DN current into vctrl, both positive for a working pump."""
    t = data["time"]
    into = (data["v(vcs)"] - data["v(vctrl)"]) / 10.0
    up = -window_mean(t, into, *PUMP_WINDOWS["up"])
    down = window_mean(t, into, *PUMP_WINDOWS["dn"])
    # the sense current is vcs to vctrl, so an UP pulse pulls it negative
    return up, down


def measure_pump(spice, name, cases):
    spice.run(name, pump_deck(cases))
    results = []
    for index, _ in enumerate(cases):
        up, down = pump_currents(spice.table(f"pump_{index}.dat", need=["v(vcs)", "v(vctrl)"]))
        if not (up > 0 and down > 0):
            raise ValueError(f"pump case {cases[index]}: UP {up:g} A, DN {down:g} A, both must be positive")
        results.append({"up": up, "dn": down, "icp": 0.5 * (up + down)})
    return results


PRESET = """\
Vdd vdd 0 {vdd}
Ri0 icp0 0 1k
Ri1 icp1 0 1k
Ri2 icp2 0 1k
Ri3 icp3 0 1k
Roff off 0 1k
Vpre pres 0 {vdd}
Rpre pres preset 1k
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xdut up upb dn dnb off preset icp0 icp1 icp2 icp3 vctrl vdd 0 pump
Xfilter vctrl 0 filter
Xbias vctrl vbn vbp vdd 0 vcobias
* The fast corner's operating point with preset high needs the firmer shunt.
.options rshunt=1e9
.control
op
let preset_v = v(vctrl)
echo "preset_v = $&preset_v"
echo run_done
.endc
"""


def preset_level(spice):
    return printed(spice.run("preset", PRESET), "preset_v")


# divider and PFD

DIVIDER = """\
.param phase=0
Vdd vdd 0 {{vdd}}

* ring clock at N times the reference, 20 ps edges through 200 ohm
Vclk clks 0 pulse(0 {{vdd}} {{{first_clock}+phase}} 20p 20p {half_clock} {clock_period})
Rclk clks clk 200

* reference: the first edge releases the dividers, the second is compared with the first divided edge
Vref refs 0 pulse(0 {{vdd}} {ref_first} 20p 20p {ref_half} {ref_period})
Rref refs ref 200

* N = 16, no restart after the first edge
Rn0 vdd n0 1k
Rn1 vdd n1 1k
Rrest restart 0 1k

Xtspc clk rstdiv half halfb vdd 0 tspc
Xcount half ref restart n0 n1 div rstdiv vdd 0 counter
* the PFD loads div and rstdiv
Xpfd ref div rstdiv up upb dn dnb vdd 0 pfd

* dividers held in restart until the first reference edge
.ic v(xcount.held)={{vdd}} v(rstdiv)={{vdd}}
.options method=trap reltol=1e-3 rshunt=1e9
"""

DIVIDER_SAVED = "v(clk) v(half) v(ref) v(div) v(rstdiv)"


def divider_deck(phases, n=16):
    clock_period = T_REF / n
    values = {"first_clock": f"{0.1e-9:.4g}", "half_clock": f"{clock_period / 2 - 20e-12:.6g}",
              "clock_period": f"{clock_period:.6g}", "ref_first": f"{0.3e-9:.4g}",
              "ref_half": f"{T_REF / 2 - 20e-12:.6g}", "ref_period": f"{T_REF:.6g}"}
    stop = 0.3e-9 + T_REF + 0.6e-9
    lines = [DIVIDER.format(**values), ".control", "set wr_vecnames", "set wr_singlescale"]
    for index, phase in enumerate(phases):
        lines += [f"alterparam phase = {phase:.6g}", "reset", f"save {DIVIDER_SAVED}",
                  f"tran 2p {stop:.4g} 0 2p", f"wrdata divider_{index}.dat {DIVIDER_SAVED}", "destroy all"]
    lines += ["echo run_done", ".endc"]
    return "\n".join(lines), stop


def divider_figures(data, vdd, stop):
    """Divider delay and restart offset from one restart run."""
    t = data["time"]
    if t[-1] < 0.999 * stop:
        raise ValueError(f"divider run ended at {t[-1]:.4g} s, before {stop:.4g} s")
    level = vdd / 2
    ref = measure.crossings(t, data["v(ref)"], level, "rise")
    div = measure.crossings(t, data["v(div)"], level, "rise")
    clock = measure.crossings(t, data["v(clk)"], level, "rise")
    half_falls = measure.crossings(t, data["v(half)"], level, "fall")
    if ref.size < 2:
        raise ValueError("fewer than two reference edges")
    div = div[div > ref[0] + T_REF / 2]
    if div.size == 0:
        raise ValueError("no divided edge after the restart")
    first = div[0]

    # the clock edge that toggled the TSPC output low, then the divided edge it caused
    half_fall = half_falls[half_falls < first]
    if half_fall.size == 0:
        raise ValueError("no TSPC edge before the divided edge")
    clock_edge = clock[clock < half_fall[-1]]
    if clock_edge.size == 0:
        raise ValueError("no clock edge before the TSPC edge")
    return {"div_delay": first - clock_edge[-1], "restart_offset": first - ref[1]}


def measure_divider(spice, vdd, phases):
    deck, stop = divider_deck(phases)
    spice.run("divider", deck)
    return [divider_figures(spice.table(f"divider_{index}.dat", need=DIVIDER_SAVED.split()), vdd, stop)
            for index, _ in enumerate(phases)]


PFD = """\
Vdd vdd 0 {{vdd}}

* reference and divided clock rise together through 200 ohm with 20 ps edges, then the reference
* alone, which leaves UP unmatched for the pulse detector to time
Vref refs 0 pwl(0 0 {edge} 0 {edge_end} {{vdd}} {lone_fall} {{vdd}} {lone_fall_end} 0 {lone} 0 {lone_end} {{vdd}})
Vfb fbs 0 pwl(0 0 {edge} 0 {edge_end} {{vdd}})
Rref refs ref 200
Rfb fbs fb 200
Rrst rst 0 1k

* PFD with its loads in the loop: pump at code 3 and the pulse detector, disarmed
Xpfd ref fb rst up upb dn dnb vdd 0 pfd
Rarm arm 0 1k
Rhold hold 0 1k
Rclr clr 0 1k
Xpulse up dn arm hold clr upw dnw off vdd 0 pulsedet
Ri0 vdd icp0 1k
Ri1 vdd icp1 1k
Ri2 icp2 0 1k
Ri3 icp3 0 1k
Rpre preset 0 1k
Vc vcs 0 {vctrl}
Rsense vcs vctrl 10
Xpump up upb dn dnb off preset icp0 icp1 icp2 icp3 vctrl vdd 0 pump
Xfilter vctrl 0 filter
* the pump's operating point at the fast corner needs the firmer shunt, as in the pump bench
.options method=trap rshunt=1e9
.control
set wr_vecnames
set wr_singlescale
save v(up) v(dn) v(xpulse.upd)
tran 2p {stop} 0 2p
wrdata pfd.dat v(up) v(dn) v(xpulse.upd)
echo run_done
.endc
"""

PFD_EDGE = 0.2e-9
PFD_LONE = 0.6e-9
PFD_STOP = 0.9e-9


def pfd_reset(data, vdd):
    """Width of the UP and DN pulses when both inputs rise together: the reset delay."""
    t = data["time"]
    if t[-1] < 0.999 * PFD_STOP:
        raise ValueError(f"PFD run ended at {t[-1]:.4g} s")
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.crossings(t, data[name], vdd / 2, "rise")
        falls = measure.crossings(t, data[name], vdd / 2, "fall")
        rises = rises[(rises > PFD_EDGE) & (rises < PFD_LONE)]
        if rises.size == 0:
            raise ValueError(f"no {name} pulse")
        falls = falls[falls > rises[0]]
        if falls.size == 0:
            raise ValueError(f"{name} pulse does not end")
        widths.append(falls[0] - rises[0])
    return max(widths)


def pulse_threshold(data, vdd):
    """Delay from the rise of a lone UP to the pulse detector's delayed copy: the width of an
    unmatched part that sets the flag."""
    t = data["time"]
    level = vdd / 2
    rises = measure.crossings(t, data["v(up)"], level, "rise")
    rises = rises[rises > PFD_LONE]
    if rises.size == 0:
        raise ValueError("no lone UP pulse")
    if np.interp(rises[0], t, data["v(dn)"]) > level:
        raise ValueError("DN is high at the lone UP pulse")
    late = measure.crossings(t, data["v(xpulse.upd)"], level, "rise")
    late = late[late > rises[0]]
    if late.size == 0:
        raise ValueError("the pulse detector's copy does not follow the lone UP pulse")
    return late[0] - rises[0]


def measure_pfd(spice, vdd, vctrl):
    """PFD reset delay and pulse detector threshold, in seconds."""
    times = {"edge": PFD_EDGE, "edge_end": PFD_EDGE + 20e-12, "lone_fall": PFD_LONE - 0.2e-9,
             "lone_fall_end": PFD_LONE - 0.18e-9, "lone": PFD_LONE, "lone_end": PFD_LONE + 20e-12,
             "stop": PFD_STOP}
    spice.run("pfd", PFD.format(vctrl=f"{vctrl:.6f}", **{key: f"{value:.4g}" for key, value in times.items()}))
    data = spice.table("pfd.dat", need=["v(up)", "v(dn)", "v(xpulse.upd)"])
    return pfd_reset(data, vdd), pulse_threshold(data, vdd)


# filter, read from the netlist

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def element_value(text, scales):
    """Value of an element like {10k*rscale} or 12p, with the corner's scale applied."""
    match = re.fullmatch(r"\{?\s*([0-9.]+(?:e[+-]?\d+)?)(meg|[fpnumkg]?)\s*(?:\*\s*(\w+))?\s*\}?", text.strip(), re.I)
    if not match:
        raise ValueError(f"cannot read the element value {text!r}")
    value = float(match[1]) * SI[match[2].lower()]
    if match[3]:
        if match[3] not in scales:
            raise ValueError(f"unknown scale {match[3]} in {text!r}")
        value *= scales[match[3]]
    return value


def filter_values(netlist, rscale, cscale):
    """R, C1 and C2 of the filter subcircuit in the netlist that the bench simulates."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+filter\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{netlist}: no filter subcircuit")
    top, ground = body[1], body[2]
    scales = {"rscale": rscale, "cscale": cscale}
    resistors, on_top, on_zero = [], [], []
    for line in body[3].splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower().startswith("cw_"):
            continue
        name, a, b, value = fields[0], fields[1], fields[2], " ".join(fields[3:])
        if name[0] in "rR":
            resistors.append((a, b, element_value(value, scales)))
        elif name[0] in "cC":
            nodes = {a, b}
            (on_top if nodes == {top, ground} else on_zero).append(element_value(value, scales))
    if len(resistors) != 1 or len(on_top) != 1 or len(on_zero) != 1:
        raise ValueError(f"{netlist}: filter is not one R with C1 in series and C2 across")
    return {"r_ohm": resistors[0][2], "c1_f": on_zero[0], "c2_f": on_top[0]}


# band curves and the logic's rule

def band_curve(fit, band):
    entry = fit["bands"][band]
    vctrl = np.asarray(entry["vctrl"], dtype=float)
    f = np.asarray(entry["f_hz"], dtype=float)
    if vctrl.size < 2 or vctrl.size != f.size:
        raise ValueError(f"band {band}: need matching vctrl and f_hz lists of two or more points")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError(f"band {band}: frequency must rise with vctrl")
    return PchipInterpolator(vctrl, f, extrapolate=False)


def band_frequency(fit, band, vctrl):
    value = band_curve(fit, band)(vctrl)
    if not np.all(np.isfinite(value)):
        raise ValueError(f"vctrl {vctrl} outside the fitted range of band {band}")
    return float(value) if np.ndim(value) == 0 else value


def band_kvco(fit, band, vctrl):
    return float(band_curve(fit, band).derivative()(vctrl))


def vctrl_for(fit, band, target_hz):
    """Vctrl at which the band runs at target_hz."""
    entry = fit["bands"][band]
    low, high = entry["vctrl"][0], entry["vctrl"][-1]
    curve = band_curve(fit, band)
    if not curve(low) <= target_hz <= curve(high):
        raise ValueError(f"{target_hz / 1e9:.4f} GHz outside band {band}: "
                         f"{curve(low) / 1e9:.4f} to {curve(high) / 1e9:.4f} GHz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if curve(middle) < target_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def search_band(fit, target_hz, frequency=None):
    """Band search as the logic runs it: sign-only trials from the top bit at the search point.

    Each trial keeps its bit when the ring is still slow of the target, so the search ends on the
    band just below the target there. Band 15 slow at the search point ends on band 15, because the
    logic then closes the loop and fails only if it does not lock, so we raise only when band 15
    cannot reach the target within the control range. Band 0 fast at the search point fails.
    frequency(band, vctrl) stands in for the fit's curves, and is asked only for the bands visited.
    """
    if frequency is None:
        frequency = partial(band_frequency, fit)
        for band in range(BANDS):
            band_curve(fit, band)
    search = fit["search_vctrl"]

    def slow(band):
        return frequency(band, search) < target_hz

    if slow(BANDS - 1):
        if frequency(BANDS - 1, fit["vctrl_max"]) < target_hz:
            raise ValueError(f"calibration fails: band 15 does not reach {target_hz / 1e9:.4f} GHz")
        return BANDS - 1
    if not slow(0):
        raise ValueError(f"calibration fails: band 0 is fast of {target_hz / 1e9:.4f} GHz at the search point")
    band = 0
    for bit in (8, 4, 2, 1):
        if slow(band | bit):
            band |= bit
    return band


def pump_table(path=PUMP_TABLE):
    """Pump code by N from the register's reset values."""
    text = Path(path).read_text()
    table = {}
    for n in DIVIDERS:
        found = re.findall(rf"^\s*localparam\s+logic\s*\[3:0\]\s*ICP_N{n}\s*=\s*4'd(\d+)\s*;", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: need exactly one ICP_N{n} line, found {len(found)}")
        code = int(found[0])
        if not 0 <= code < CODES:
            raise ValueError(f"{path}: ICP_N{n} = {code} outside 0 to 15")
        table[n] = code
    return table


def pick_codes(fit, n, target_hz=None, table=None, frequency=None):
    """Band, N code, pump code and the fitted Vctrl for a lock at target_hz (N times the reference by default)."""
    if n not in DIVIDERS:
        raise ValueError(f"N must be one of {DIVIDERS}, not {n}")
    target = n * fit["tref_s"] ** -1 if target_hz is None else float(target_hz)
    table = pump_table() if table is None else table
    band = search_band(fit, target, frequency)
    vctrl = vctrl_for(fit, band, target)
    code = table[n]
    return {"n": n, "n_code": DIVIDERS.index(n), "band": band, "icp_code": code, "target_hz": target,
            "vctrl": vctrl, "kvco": band_kvco(fit, band, vctrl),
            "f_search": band_frequency(fit, band, fit["search_vctrl"])}


def lock_point(fit, n, target_hz=None, table=None):
    """Codes by the logic's rule where its search succeeds, else a lock point the search cannot find.

    When the search fails (band 0 fast of the target at the search point, say) we still want the
    loop's figures at the target, so we take the band whose fitted Vctrl for the target lies
    nearest the middle of the range, and mark the result as not found by the rule.
    """
    try:
        return {**pick_codes(fit, n, target_hz, table), "by_rule": True}
    except ValueError as error:
        if "calibration fails" not in str(error):
            raise
        reason = str(error)
    target = n / fit["tref_s"] if target_hz is None else float(target_hz)
    table = pump_table() if table is None else table
    middle = 0.5 * (fit["vctrl_min"] + fit["vctrl_max"])
    reachable = []
    for band in range(BANDS):
        try:
            reachable.append((abs(vctrl_for(fit, band, target) - middle), band))
        except ValueError:
            continue
    if not reachable:
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside every band")
    band = min(reachable)[1]
    vctrl = vctrl_for(fit, band, target)
    return {"n": n, "n_code": DIVIDERS.index(n), "band": band, "icp_code": table[n], "target_hz": target,
            "vctrl": vctrl, "kvco": band_kvco(fit, band, vctrl),
            "f_search": band_frequency(fit, band, fit["search_vctrl"]), "by_rule": False, "reason": reason}


# fit file

def check_fit(fit):
    missing = [key for key in KEYS if key not in fit]
    if missing:
        raise ValueError(f"fit file lacks {missing}")
    if len(fit["bands"]) != BANDS or [entry["band"] for entry in fit["bands"]] != list(range(BANDS)):
        raise ValueError("fit file needs bands 0 to 15 in order")
    if len(fit["icp_a"]) != CODES or not all(value > 0 for value in fit["icp_a"]):
        raise ValueError("fit file needs 16 positive pump currents")
    if not fit["vctrl_min"] <= fit["search_vctrl"] <= fit["vctrl_max"]:
        raise ValueError("search point outside the control range")
    for band in range(BANDS):
        band_curve(fit, band)
    for key in ("tref_s", "r_ohm", "c1_f", "c2_f", "pfd_reset_s", "div_delay_s", "vswing_v", "cnode_f"):
        if not fit[key] > 0:
            raise ValueError(f"{key} must be positive, got {fit[key]}")
    low, high = fit["restart_offset_s"]
    if not low <= high:
        raise ValueError("restart_offset_s must be [min, max]")
    return fit


def read_fit(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such fit file")
    try:
        fit = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    return check_fit(fit)


def write_fit(fit, path):
    check_fit(fit)
    Path(path).write_text(json.dumps(fit, indent=1) + "\n")


# whole characterisation

def characterise(corner, folder):
    """Measure every block the model needs at the corner; returns the fit and the CPU time by run."""
    spice = Spice(corner, folder)
    search = preset_level(spice)
    if not VCTRL_MIN < search < VCTRL_MAX:
        raise ValueError(f"preset level {search:.4f} V outside the control range")
    levels = [VCTRL_MIN, search, 0.5 * (search + VCTRL_MAX), VCTRL_MAX]

    # the dividers over three clock phases need nothing from the ring, so they run beside it
    phases = [k * T_REF / 16 / 3 for k in range(3)]
    (bands, step_c), divider = side_by_side(partial(measure_bands, spice, levels, GRID),
                                            partial(measure_divider, spice, corner.vdd, phases))

    fit = {
        "generated_by": f"benches/model.py characterisation, corner {corner.name}",
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "rscale": corner.rscale,
        "cscale": corner.cscale, "wire_scale": corner.wire_scale, "tref_s": T_REF,
        "vctrl_min": VCTRL_MIN, "vctrl_max": VCTRL_MAX, "search_vctrl": search,
        "bands": [{"band": entry["band"], "vctrl": entry["vctrl"], "f_hz": entry["f_hz"]} for entry in bands],
        **filter_values(corner.netlist, corner.rscale, corner.cscale),
    }

    # At the lock point of 4.0 GHz: node capacitance and swing, every pump code and the PFD with
    # its loads. The table's pump codes go at each N's own lock point.
    top = lock_point(fit, 16)
    stop = stop_for(0.8 * top["target_hz"])
    table = pump_table()
    locks = {n: lock_point(fit, n) for n in DIVIDERS}
    cases = [(code, top["vctrl"]) for code in range(CODES)] + [(table[n], locks[n]["vctrl"]) for n in DIVIDERS]
    # Both node runs share one Vctrl, whose operating point can fail from the first start, so a
    # failed pair is retried from the others instead of failing the bench.
    ring, pump, (pfd_reset, threshold) = side_by_side(
        partial(run_ring, spice, "ring_node", [RingPoint(top["band"], top["vctrl"], stop),
                                               RingPoint(top["band"], top["vctrl"], stop, EXTRA_NODE_C)], 2,
                strict=False),
        partial(measure_pump, spice, "pump", cases),
        partial(measure_pfd, spice, corner.vdd, top["vctrl"]))

    bare, loaded = ring
    fit["cnode_f"] = node_capacitance(bare["f"], loaded["f"], EXTRA_NODE_C)
    fit["vswing_v"] = bare["swing"]
    fit["icp_a"] = [entry["icp"] for entry in pump[:CODES]]
    offsets = [entry["restart_offset"] for entry in divider]
    fit["div_delay_s"] = float(np.mean([entry["div_delay"] for entry in divider]))
    fit["restart_offset_s"] = [min(offsets), max(offsets)]
    fit["pfd_reset_s"] = pfd_reset
    fit["pulse_threshold_s"] = threshold

    details = {"bands": bands, "ring_step_c": step_c,
               "ring_4g": {"band": top["band"], "vctrl": top["vctrl"], "f_bare": bare["f"], "f_loaded": loaded["f"]},
               "pump": [{"code": code, "vctrl": vctrl, **entry} for (code, vctrl), entry in zip(cases, pump[:CODES])]
               + [{"n": n, "code": table[n], "vctrl": locks[n]["vctrl"], **entry}
                  for n, entry in zip(DIVIDERS, pump[CODES:])],
               "divider": divider, "locks": locks}
    return check_fit(fit), details, spice.cpu


# what the lock run needs

def characterise_lock(corner, folder, target_hz):
    """The codes by the logic's rule and the blocks the lock run reads, measured as cheaply as we can.

    The band search runs ring points only for the bands it visits, each in its own ngspice run,
    then the chosen band at every level. Each point gives exactly what it gives in the full run of
    the model bench, so the codes, the pump currents and the node capacitance come out the same.
    Returns the partial fit, the codes for target_hz and for N = 16 (as the model bench picks
    them), the details and the CPU time by run.
    """
    spice = Spice(corner, folder)
    search = preset_level(spice)
    if not VCTRL_MIN < search < VCTRL_MAX:
        raise ValueError(f"preset level {search:.4f} V outside the control range")
    levels = [VCTRL_MIN, search, 0.5 * (search + VCTRL_MAX), VCTRL_MAX]
    stops = band_stops(spice, levels)
    fit = {
        "generated_by": f"benches/model.py lock characterisation, corner {corner.name}",
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "rscale": corner.rscale,
        "cscale": corner.cscale, "wire_scale": corner.wire_scale, "tref_s": T_REF,
        "vctrl_min": VCTRL_MIN, "vctrl_max": VCTRL_MAX, "search_vctrl": search, "bands": [None] * BANDS,
        **filter_values(corner.netlist, corner.rscale, corner.cscale),
    }
    measured = {}

    def measure(pairs):
        pairs = [(band, k) for band, k in pairs if (band, k) not in measured]
        points = [RingPoint(band, levels[k], stops[band]) for band, k in pairs]
        found = side_by_side(*[partial(run_ring, spice, f"ring_band{band}_{k}", [point], strict=False)
                               for (band, k), point in zip(pairs, points)])
        measured.update({pair: result[0] for pair, result in zip(pairs, found)})

    def whole_band(band):
        measure([(band, k) for k in range(len(levels))])
        fit["bands"][band] = {"band": band, "vctrl": [float(v) for v in levels],
                              "f_hz": [measured[band, k]["f"] for k in range(len(levels))]}

    # At the search point a PCHIP curve returns its knot exactly, so one point stands in for the band.
    def frequency(band, vctrl):
        if vctrl == search:
            measure([(band, 1)])
            return measured[band, 1]["f"]
        whole_band(band)
        return band_frequency(fit, band, vctrl)

    # The search asks for bands 15 and 0 and then nearly always band 8, so the three run together.
    measure([(BANDS - 1, 1), (0, 1), (BANDS // 2, 1)])
    targets = (target_hz, 16 / T_REF)
    for target in targets:
        whole_band(search_band(fit, target, frequency))
    lock, top = [pick_codes(fit, 16, target, frequency=frequency) for target in targets]

    stop = stop_for(0.8 * top["target_hz"])
    cases = [(code, top["vctrl"]) for code in range(CODES)]
    ring, pump = side_by_side(
        partial(run_ring, spice, "ring_node", [RingPoint(top["band"], top["vctrl"], stop),
                                               RingPoint(top["band"], top["vctrl"], stop, EXTRA_NODE_C)], 2),
        partial(measure_pump, spice, "pump", cases))
    bare, loaded = ring
    fit["cnode_f"] = node_capacitance(bare["f"], loaded["f"], EXTRA_NODE_C)
    fit["vswing_v"] = bare["swing"]
    fit["icp_a"] = [entry["icp"] for entry in pump]

    details = {"ring_points": [{"band": band, "vctrl": levels[k], **value} for (band, k), value in sorted(measured.items())],
               "ring_4g": {"band": top["band"], "vctrl": top["vctrl"], "f_bare": bare["f"], "f_loaded": loaded["f"]},
               "pump": [{"code": code, "vctrl": vctrl, **entry} for (code, vctrl), entry in zip(cases, pump)]}
    return fit, lock, top, details, spice.cpu
