"""Integrated jitter estimate at 4.0 GHz from device noise and the ring's impulse sensitivity."""

import math
import re
from pathlib import Path

import numpy as np

from isetwin import characterise as ch
from isetwin import measure, model

BOLTZMANN = 1.380649e-23
BAND = (1e6, 125e6)
KICKS = 24
KICK_CHARGE = 0.1e-15
KICK_WIDTH = 4e-12
BIAS_POINTS = 8
RING_NODES = 8
NOISE_SWEEP = (1e5, 1e10, 10)
NOISE_SUFFIXES = ("_1overf", "_corl", "_id", "_igb", "_igbd", "_igbs", "_igd", "_igs", "_rd", "_rg", "_rs")


# impulse sensitivity from charge kicks

def kick_times(start, period, count=KICKS):
    """Kicks about two periods apart, each 1.2/count of a cycle later in phase, so a small period error still covers the cycle."""
    return [start + k * (2 + 1.2 / count) * period for k in range(count)]


def kick_source(times, charge, width=KICK_WIDTH):
    """PWL of triangular current pulses, each carrying charge."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + width / 2, peak), (time + width, 0.0)]
    return " ".join(f"{t:.6g} {i:.6g}" for t, i in points)


def edge_shifts(reference_edges, kicked_edges):
    """Kicked minus reference time of each edge, paired in order."""
    count = min(reference_edges.size, kicked_edges.size)
    if count < 4:
        raise ValueError("too few ring edges to compare")
    shifts = kicked_edges[:count] - reference_edges[:count]
    return reference_edges[:count], shifts


def phase_steps(edges, shifts, times, period):
    """Phase step in radians at each kick from the edge shifts.

    The shift of the edges between two kicks is constant once the first edge after a kick has
    passed, so each step is the mean shift after the kick less the mean shift before it.
    Positive: the ring was advanced.
    """
    bounds = list(times) + [edges[-1] + period]
    steps = []
    previous = np.mean(shifts[(edges > times[0] - 1.5 * period) & (edges < times[0])])
    for k, time in enumerate(times):
        after = (edges > time + period) & (edges < bounds[k + 1])
        if np.count_nonzero(after) < 2:
            raise ValueError(f"kick {k}: fewer than two settled edges before the next kick")
        level = float(np.mean(shifts[after]))
        steps.append(-2 * math.pi * (level - previous) / period)
        previous = level
    return np.array(steps)


def cycle_phase(times, rises, period):
    """Phase in cycles, 0 to 1, of each time after the last rising edge of the reference node."""
    rises = np.asarray(rises)
    phases = []
    for time in times:
        before = rises[rises <= time]
        if before.size == 0:
            raise ValueError("no rising edge before the kick")
        phases.append(((time - before[-1]) / period) % 1.0)
    return np.array(phases)


def node_lag(rises, reference_rises, period):
    """Mean delay of a node's rising crossings behind the reference node's, in cycles (0 to 1)."""
    rises = np.asarray(rises)
    reference_rises = np.asarray(reference_rises)
    rises = rises[rises > reference_rises[0]]
    if rises.size == 0:
        raise ValueError("no rising edge after the reference's first")
    earlier = reference_rises[np.searchsorted(reference_rises, rises, side="right") - 1]
    # a circular mean, so lags near a whole cycle do not average with lags near zero
    angle = np.angle(np.mean(np.exp(2j * math.pi * (rises - earlier) / period)))
    return float((angle / (2 * math.pi)) % 1.0)


def node_sensitivities(phases, sensitivity, lags, at):
    """Each node's phase step per charge at the phases `at`, from the kicked node's by its lag.

    Every ring node carries the same waveform, delayed by its lag, so its sensitivity is the
    kicked node's a lag earlier in the cycle. Returns {node: array over at}.
    """
    at = np.asarray(at, dtype=float)
    return {node: periodic_interpolate(phases, sensitivity, (at - lag) % 1.0) for node, lag in lags.items()}


def periodic_interpolate(phases, values, at):
    order = np.argsort(phases)
    x = np.asarray(phases)[order]
    y = np.asarray(values)[order]
    x = np.concatenate([x - 1, x, x + 1])
    y = np.concatenate([y, y, y])
    return np.interp(at, x, y)


# noise files

def read_noise(path):
    """Frequency, output noise density by device (V/sqrt(Hz)) and the gain from the noise input.

    Reads an ngspice ascii raw file of the noise1 plot.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text()
    match = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not match or "Variables:" not in text or "Values:" not in text:
        raise ValueError(f"{path}: not an ngspice ascii raw file")
    count, points = int(match[1]), int(match[2])
    header, values = text.split("\nValues:", 1)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[1], re.M)
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variable names, header says {count}")
    numbers = np.array(values.split(), dtype=object)
    # each point starts with its index, then count values
    if numbers.size != points * (count + 1):
        raise ValueError(f"{path}: {numbers.size} numbers, expected {points * (count + 1)}")
    table = numbers.reshape(points, count + 1)[:, 1:].astype(float)
    frequency = table[:, names.index("frequency")]
    if "onoise_spectrum" not in names or "inoise_spectrum" not in names:
        raise ValueError(f"{path}: no noise spectra")
    # a fully cancelled output has no input-referred noise either, so its gain is left undefined
    with np.errstate(invalid="ignore", divide="ignore"):
        gain = table[:, names.index("onoise_spectrum")] / table[:, names.index("inoise_spectrum")]
    devices = {}
    for column, name in enumerate(names):
        if name.startswith("onoise_") and not name.endswith(NOISE_SUFFIXES) and name != "onoise_spectrum":
            devices[name[len("onoise_"):]] = table[:, column]
    if not devices:
        raise ValueError(f"{path}: no device noise")
    return frequency, devices, gain


def group_power(devices, groups):
    """Sum of squared densities by group; groups maps a name to a test on the device name."""
    power = {name: 0.0 for name in groups}
    for device, density in devices.items():
        for name, belongs in groups.items():
            if belongs(device):
                power[name] = power[name] + density ** 2
                break
    return power


# phase noise of each source, one-sided in rad^2/Hz

def node_flicker(f, sensitivity, white, total):
    """Flicker part of one node's phase noise; the excess over the white floor is slow, so it adds
    coherently through the mean of sensitivity times its amplitude over the cycle."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    excess = np.clip(np.asarray(total, dtype=float) - np.asarray(white, dtype=float)[:, None], 0, None)
    flicker = np.mean(sensitivity[:, None] * np.sqrt(excess), axis=0) ** 2
    return flicker / (2 * math.pi * np.asarray(f)) ** 2


def ring_phase_noise(f, sensitivity, white, total, nodes=RING_NODES):
    """Free-running phase noise of ring nodes from their noise currents at the cycle's bias points.

    sensitivity: phase step per charge (rad/C) at each bias point; white: the current's white
    density there (A^2/Hz); total: density at each f (bias points by frequencies). White noise
    adds as the mean of sensitivity^2 times density. Every node counts alike and independently,
    which drops the correlation of a device that drives both nodes of a stage; the weighted sum
    below keeps it.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    diffusion = np.mean(sensitivity ** 2 * np.asarray(white, dtype=float))
    return nodes * (diffusion / (2 * math.pi * np.asarray(f)) ** 2 + node_flicker(f, sensitivity, white, total))


def weighted_phase_noise(f, weighted, flicker):
    """Free-running phase noise from the white density of the sensitivity-weighted sum of every
    ring node's current at each bias point, in (rad/s)^2/Hz, plus a flicker part in rad^2/Hz.

    A device that drives both nodes of a stage (tail, input pair) enters the sum once, with the
    sign of each node's sensitivity, so its two shares cancel or add as they do in the ring.
    """
    diffusion = float(np.mean(np.asarray(weighted, dtype=float)))
    return diffusion / (2 * math.pi * np.asarray(f)) ** 2 + np.asarray(flicker)


def vctrl_phase_noise(f, density, kvco):
    """Free-running phase noise from a noise voltage density (V^2/Hz) on the ring's control input."""
    return np.asarray(density) * (kvco / np.asarray(f)) ** 2


def resistor_vctrl_density(loop, f, temp_c):
    """Noise on Vctrl from the filter resistor, 4kTR through the divider of R, C1 and C2."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    z1 = 1 / (s * loop.c1)
    z2 = 1 / (s * loop.c2)
    divider = z2 / (loop.r + z1 + z2)
    return 4 * BOLTZMANN * (temp_c + 273.15) * loop.r * np.abs(divider) ** 2


def pump_input_phase_noise(density, duty, icp):
    """Pump noise current (A^2/Hz while on) as phase noise at the PFD input (rad^2/Hz)."""
    if not 0 < duty <= 1:
        raise ValueError(f"duty {duty} outside 0 to 1")
    return np.asarray(density) * duty * (2 * math.pi / icp) ** 2


def loop_shapes(loop, f):
    """|1/(1+G)|^2 for noise at the oscillator and |N G/(1+G)|^2 for noise at the PFD input."""
    gain = model.open_loop_gain(loop, f)
    high = np.abs(1 / (1 + gain)) ** 2
    low = np.abs(loop.n * gain / (1 + gain)) ** 2
    return high, low


def rms_jitter(f, phase_noise, carrier, band=BAND):
    """rms jitter in seconds from one-sided phase noise integrated over band."""
    f = np.asarray(f, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must rise")
    if f[0] > band[0] or f[-1] < band[1]:
        raise ValueError("noise does not cover the band")
    grid = np.geomspace(band[0], band[1], 400)
    # log-log interpolation suits densities that fall as powers of f
    density = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.clip(phase_noise, 1e-300, None))))
    return math.sqrt(np.trapezoid(density, grid)) / (2 * math.pi * carrier)


# decks

def hold_sources(values):
    return "\n".join(f"Vh{node} {node} 0 {{h{node}}}" for node in values) + "\n"


RING_NODE_NAMES = ("r0p", "r0n", "r1p", "r1n", "r2p", "r2n", "r3p", "r3n")


def run_from_any_start(spice, name, deck):
    """Runs deck(start) from each of the ring's starting states until one runs through.

    A ring's transient operating point fails from some starting states at a few band and vctrl
    pairs, and which ones moves with the cells' sizes.
    """
    failures = []
    for start in range(len(ch.RING_STARTS)):
        try:
            return spice.run(name, deck(start))
        except RuntimeError as error:
            failures.append(str(error))
    raise RuntimeError(f"{name}: no starting state runs through; {failures[-1]}")


def isf_deck(point, times, charge, stop, step=ch.STEP, start=0):
    """The ring at a lock point, run once without and once with the kicks on r0p."""
    # the kick current is a PWL shape scaled by kq, so one deck runs both cases
    extra = (f".param kq=0\nVshape kshape 0 pwl({kick_source(times, charge)})\n"
             "Rshape kshape 0 1k\nBkick 0 r0p I = kq * v(kshape)\n")
    body = ch.ring_body(f"{point['vctrl']:.6f}", extra, start)
    bits = [(point["band"] >> bit) & 1 for bit in range(4)]
    saved = " ".join(f"v({node})" for node in RING_NODE_NAMES)
    lines = [body, ".control", "set wr_vecnames", "set wr_singlescale"]
    lines += [f"alterparam b{bit}v = {value}" for bit, value in enumerate(bits)]
    for name, scale in (("isf_reference", 0), ("isf_kicked", 1)):
        lines += [f"alterparam kq = {scale}", "reset", f"save {saved}",
                  f"tran {step:.3g} {stop:.4g} 0 {step:.3g}", f"wrdata {name}.dat {saved}", "destroy all"]
    lines += ["echo run_done", ".endc"]
    return "\n".join(lines)


# weights in radians per fC, so the chain's gains are of order one ohm instead of 1e14
WEIGHT_UNIT = 1e-15


def weighted_sum(names):
    """CCVS chain whose last node carries the sum of g<node> times the current in Vh<node>."""
    lines = []
    for index, node in enumerate(names):
        below = f"w{index - 1}" if index else "0"
        lines.append(f"Hw{index} w{index} {below} Vh{node} {{g{node}}}")
    return "\n".join(lines) + "\n", f"w{len(names) - 1}"


def noise_deck(point, bias, slopes, weights):
    """Noise current into r0p, and the sum of every node's current weighted by its sensitivity,
    with every ring node held at each bias point of the cycle; then the bias devices' noise as
    ring frequency (GHz) through the measured slopes to vbn and vbp."""
    params = " ".join(f"h{node}={bias[0][node]:.6f} g{node}=0" for node in RING_NODE_NAMES)
    chain, total = weighted_sum(RING_NODE_NAMES)
    extra = (f".param {params}\n" + "".join(f"Vh{node} {node} 0 {{h{node}}}\n" for node in RING_NODE_NAMES)
             + "Hsense sense 0 Vhr0p 1\n" + chain
             + f"Bfbias fbias 0 V = {slopes['vbn'] * 1e-9:.6g} * v(vbn) + {slopes['vbp'] * 1e-9:.6g} * v(vbp)\n")
    body = ch.ring_body(f"{point['vctrl']:.6f}", extra)
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".ic"))
    body = body.replace("Vctrl vsrc 0 {level}", "Vctrl vsrc 0 {level} ac 1")
    bits = [(point["band"] >> bit) & 1 for bit in range(4)]
    start, stop, per_decade = NOISE_SWEEP
    lines = [body, ".control", "set filetype=ascii"]
    lines += [f"alterparam b{bit}v = {value}" for bit, value in enumerate(bits)]
    for index, values in enumerate(bias):
        lines += [f"alterparam h{node} = {values[node]:.6f}" for node in RING_NODE_NAMES]
        lines += [f"alterparam g{node} = {weights[node][index] * WEIGHT_UNIT:.6g}" for node in RING_NODE_NAMES]
        for output, name in (("sense", "noise"), (total, "weighted")):
            lines += ["reset", f"noise v({output}) vctrl dec {per_decade} {start:.3g} {stop:.3g} 1",
                      "setplot noise1", f"write {name}_{index}.raw", "destroy all"]

    # the bias alone, read as the frequency it moves
    lines += ["reset", f"noise v(fbias) vctrl dec {per_decade} {start:.3g} {stop:.3g} 1", "setplot noise1",
              "write noise_bias.raw", "destroy all"]
    lines += ["echo run_done", ".endc"]
    return "\n".join(lines)


PUMP_NOISE = """\
Vdd vdd 0 {{vdd}}

* both switches on, as during the locked reset pulse
Vup up 0 {{vdd}}
Vupb upb 0 0
Vdn dn 0 {{vdd}}
Vdnb dnb 0 0
{codes}
Roff off 0 1k
Rpre preset 0 1k

* vctrl held, noise current read in its source
Vc vctrl 0 {vctrl} ac 1
Hsense sense 0 Vc 1
Xdut up upb dn dnb off preset icp0 icp1 icp2 icp3 vctrl vdd 0 pump
Xbias vctrl vbn vbp vdd 0 vcobias
.options rshunt=1e12
.control
set filetype=ascii
noise v(sense) vc dec {per_decade} {start:.3g} {stop:.3g} 1
setplot noise1
write noise_pump.raw
echo run_done
.endc
"""


def pump_noise_deck(code, vctrl):
    codes = "\n".join(f"Vi{bit} icp{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(4))
    start, stop, per_decade = NOISE_SWEEP
    return PUMP_NOISE.format(codes=codes, vctrl=f"{vctrl:.6f}", start=start, stop=stop, per_decade=per_decade)


# measurement at the corner

# The bias reaches every stage at once, so its noise is referred to vctrl and taken through KVCO
# instead of node by node.
RING_GROUPS = {
    "ring bias": lambda name: ".xbias." in name,
    "ring cells": lambda name: ".xr" in name,
    "ring loads": lambda name: True,
}
NODE_SOURCES = ("ring cells", "ring loads")


def measure_isf(spice, point, period):
    """Phase step per charge at KICKS phases of the cycle, and the node voltages at the bias points."""
    start = ch.SETTLE + 0.3 * period
    times = kick_times(start, period)
    stop = times[-1] + 3 * period
    run_from_any_start(spice, "isf", lambda start: isf_deck(point, times, KICK_CHARGE, stop, start=start))
    need = [f"v({node})" for node in RING_NODE_NAMES]
    reference = spice.table("isf_reference.dat", need=need)
    kicked = spice.table("isf_kicked.dat", need=need)
    for data in (reference, kicked):
        if data["time"][-1] < 0.999 * stop:
            raise ValueError(f"ISF run ended at {data['time'][-1]:.4g} s, before {stop:.4g} s")

    def edges(data):
        return measure.crossings(data["time"], data["v(r3p)"] - data["v(r3n)"], 0.0, "both")

    edge_times, shifts = edge_shifts(edges(reference), edges(kicked))
    steps = phase_steps(edge_times, shifts, times, period)

    # phase 0 is the rising crossing of r0p through its mid-level
    t = reference["time"]
    node = reference["v(r0p)"]
    settled = t > ch.SETTLE
    middle = 0.5 * (node[settled].max() + node[settled].min())
    rises = measure.crossings(t, node, middle, "rise")
    phases = cycle_phase(times, rises, period)

    # bias points over the last whole cycle
    last = rises[rises < t[-1] - period][-1]
    bias_times = last + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = [{node: float(np.interp(time, t, reference[f"v({node})"])) for node in RING_NODE_NAMES}
            for time in bias_times]
    lags = {}
    for name in RING_NODE_NAMES:
        wave = reference[f"v({name})"]
        lags[name] = node_lag(measure.crossings(t[settled], wave[settled], middle, "rise"), rises, period)
    return {"phases": phases, "sensitivity": steps / KICK_CHARGE, "bias": bias, "lags": lags,
            "bias_phases": np.arange(BIAS_POINTS) / BIAS_POINTS, "swing": float(node[settled].max() - node[settled].min())}


BIAS_OFFSET = 5e-3


def measure_bias_slopes(spice, point, period):
    """Ring frequency per volt on vbn and on vbp at the lock point, from offsets of the bias."""
    stop = ch.stop_for(0.9 / period)
    bits = [(point["band"] >> bit) & 1 for bit in range(4)]

    def deck(start):
        body = ch.ring_body(f"{point['vctrl']:.6f}", ".param dvbn=0 dvbp=0", start)
        body = body.replace("Xbias vctrl vbn vbp vdd 0 vcobias",
                            "Xbias vctrl vbn0 vbp0 vdd 0 vcobias\nVdvbn vbn vbn0 {dvbn}\nVdvbp vbp vbp0 {dvbp}")
        lines = [body, ".control", "set wr_vecnames", "set wr_singlescale"]
        lines += [f"alterparam b{bit}v = {value}" for bit, value in enumerate(bits)]
        for name, dvbn, dvbp in (("bias_0", 0, 0), ("bias_n", BIAS_OFFSET, 0), ("bias_p", 0, BIAS_OFFSET)):
            lines += [f"alterparam dvbn = {dvbn}", f"alterparam dvbp = {dvbp}", "reset", f"save {ch.RING_SAVED}",
                      f"tran {ch.STEP:.3g} {stop:.4g} 0 {ch.STEP:.3g}", f"wrdata {name}.dat {ch.RING_SAVED}",
                      "destroy all"]
        lines += ["echo run_done", ".endc"]
        return "\n".join(lines)

    run_from_any_start(spice, "bias_slopes", deck)
    f = {name: ch.ring_point(spice.table(f"bias_{name}.dat", need=["v(r3p)", "v(r3n)", "v(r0p)"]), stop)["f"]
         for name in ("0", "n", "p")}
    return {"vbn": (f["n"] - f["0"]) / BIAS_OFFSET, "vbp": (f["p"] - f["0"]) / BIAS_OFFSET, "f": f["0"]}


def measure_ring_noise(spice, point, isf, slopes):
    """Noise by group at each bias point: the current into r0p (A^2/Hz) and the weighted sum of
    every node's current ((rad/s)^2/Hz), both bias points by frequencies; and the bias devices'
    noise as ring frequency in Hz^2/Hz."""
    weights = node_sensitivities(isf["phases"], isf["sensitivity"], isf["lags"], isf["bias_phases"])
    spice.run("noise_ring", noise_deck(point, isf["bias"], slopes, weights))
    node = {name: [] for name in NODE_SOURCES}
    weighted = {name: [] for name in NODE_SOURCES}
    frequency = None
    for index, _ in enumerate(isf["bias"]):
        for name, rows, scale in (("noise", node, 1.0), ("weighted", weighted, WEIGHT_UNIT ** -2)):
            found, devices, _ = read_noise(spice.folder / f"{name}_{index}.raw")
            if frequency is not None and not np.allclose(found, frequency):
                raise ValueError(f"{name}_{index}.raw on another frequency grid")
            frequency = found
            power = group_power(devices, RING_GROUPS)
            for group in NODE_SOURCES:
                rows[group].append(scale * np.broadcast_to(power[group], frequency.shape))
    bias_frequency, devices, gain = read_noise(spice.folder / "noise_bias.raw")
    if not np.allclose(bias_frequency, frequency):
        raise ValueError("bias noise on another frequency grid")
    moved = group_power(devices, RING_GROUPS)["ring bias"] * 1e18
    return (frequency, {name: np.array(rows) for name, rows in node.items()},
            {name: np.array(rows) for name, rows in weighted.items()}, moved)


def measure_pump_noise(spice, code, vctrl):
    spice.run("noise_pump", pump_noise_deck(code, vctrl))
    frequency, devices, _ = read_noise(spice.folder / "noise_pump.raw")
    power = group_power(devices, {"pump": lambda name: ".xdut." in name, "other": lambda name: True})
    return frequency, np.broadcast_to(power["pump"], frequency.shape)


def white_level(frequency, density, at=1e9):
    """Density at `at` for each bias point (rows), taken as the white floor."""
    return np.array([np.interp(math.log(at), np.log(frequency), row) for row in density])


def estimate(fit, codes, icp, isf, frequency, ring_noise, weighted_noise, bias_frequency_noise, pump_frequency,
             pump_density, carrier=4e9):
    """Output phase noise and integrated jitter by source, closed loop at the N of codes."""
    loop = model.fitted_loop(fit, codes["n"], icp, codes["kvco"])
    high, low = loop_shapes(loop, frequency)
    sensitivity = periodic_interpolate(isf["phases"], isf["sensitivity"], isf["bias_phases"])

    free = {}
    nodewise = {}
    for name, density in ring_noise.items():
        white = white_level(frequency, density)
        flicker = RING_NODES * node_flicker(frequency, sensitivity, white, density)
        free[name] = weighted_phase_noise(frequency, white_level(frequency, weighted_noise[name]), flicker)
        nodewise[name] = ring_phase_noise(frequency, sensitivity, white, density)
    free["ring bias"] = bias_frequency_noise / frequency ** 2
    sources = {name: noise * high for name, noise in free.items()}
    resistor = vctrl_phase_noise(frequency, resistor_vctrl_density(loop, frequency, fit["temp"]), codes["kvco"])
    sources["filter resistor"] = resistor * high
    duty = fit["pfd_reset_s"] / fit["tref_s"]
    pump = pump_input_phase_noise(np.interp(frequency, pump_frequency, pump_density), duty, icp)
    sources["pump"] = pump * low

    jitter = {name: rms_jitter(frequency, noise, carrier) for name, noise in sources.items()}
    jitter_nodewise = {name: rms_jitter(frequency, noise * high, carrier) for name, noise in nodewise.items()}
    total = sum(sources.values())
    return {"frequency": frequency, "sources": sources, "total": total, "jitter": jitter, "free": sum(free.values()),
            "jitter_nodewise": jitter_nodewise,
            "jitter_total": rms_jitter(frequency, total, carrier), "loop": loop,
            "gamma_max": float(np.max(np.abs(isf["sensitivity"]))) * fit["vswing_v"] * fit["cnode_f"]}


def run(spice, fit, codes, icp):
    period = 1 / codes["target_hz"]
    isf = measure_isf(spice, codes, period)
    slopes = measure_bias_slopes(spice, codes, period)
    frequency, ring_noise, weighted_noise, bias_noise = measure_ring_noise(spice, codes, isf, slopes)
    pump_frequency, pump_density = measure_pump_noise(spice, codes["icp_code"], codes["vctrl"])
    result = estimate(fit, codes, icp, isf, frequency, ring_noise, weighted_noise, bias_noise, pump_frequency,
                      pump_density, carrier=codes["target_hz"])
    result["isf"] = isf
    result["slopes"] = slopes
    return result


def plot(result, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = result["frequency"]
    inside = (frequency >= 1e5) & (frequency <= 1e9)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for name, noise in result["sources"].items():
        label = f"{name}, {result['jitter'][name] * 1e12:.2f} ps"
        axes.semilogx(frequency[inside], 10 * np.log10(noise[inside] / 2), linewidth=1, label=label)
    axes.semilogx(frequency[inside], 10 * np.log10(result["total"][inside] / 2), "k", linewidth=1.5,
                  label=f"total, {result['jitter_total'] * 1e12:.2f} ps")
    axes.semilogx(frequency[inside], 10 * np.log10(result["free"][inside] / 2), "k:", linewidth=1,
                  label="ring free-running")
    axes.axvspan(*BAND, color="0.93", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(-170, -50)
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
