"""Phase-domain model of one ISETWIN charge-pump loop."""

import math
from dataclasses import dataclass, replace
from typing import Optional

import numpy as np
from scipy.optimize import brentq

F_REF = 250e6
DIVIDERS = (10, 12, 14, 16)
SCALES = (0.8, 1.0, 1.2)
ICP_UNIT = 5e-6
ICP_CODES = range(16)

# ring impulse sensitivity
STAGES = 4
ETA = 0.9
GAMMA_MAX = math.pi / (STAGES * ETA)


def icp_from_code(code):
    if code not in ICP_CODES:
        raise ValueError(f"icp code {code} outside 0 to 15")
    return ICP_UNIT * (code + 1)


@dataclass(frozen=True)
class Loop:
    """One loop. The VCO runs at f = f0 + kvco*(vctrl - v0), with f0 = n*f_ref unless given."""

    icp: float
    kvco: float
    n: int
    r: float = 10e3
    c1: float = 12e-12
    c2: float = 0.3e-12
    f_ref: float = F_REF
    f0: Optional[float] = None
    v0: float = 0.45

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "r", "c1", "c2", "f_ref"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")
        if self.f0 is None:
            object.__setattr__(self, "f0", self.n * self.f_ref)

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def c_total(self):
        return self.c1 + self.c2

    @property
    def tau_pole(self):
        return self.r * self.c1 * self.c2 / self.c_total

    @property
    def v_lock(self):
        return self.v0 + (self.n * self.f_ref - self.f0) / self.kvco

    def frequency(self, vctrl):
        return self.f0 + self.kvco * (vctrl - self.v0)


def at_corner(loop, rscale, cscale):
    """R and C scaled, and Icp by 1/rscale because the pump copies a current set across a like resistor."""
    return replace(loop, r=loop.r * rscale, c1=loop.c1 * cscale, c2=loop.c2 * cscale,
                   icp=loop.icp / rscale)


# linear loop

def filter_impedance(loop, s):
    """R series C1, with C2 shunt, from vctrl to ground."""
    return (1 + s * loop.r * loop.c1) / (s * loop.c_total * (1 + s * loop.tau_pole))


def open_loop_gain(loop, f, sampling_delay=True):
    """Icp/(2 pi) * Z(s) * 2 pi KVCO/s / N, with the PFD's sampling delay exp(-s Tref/2)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = loop.icp * filter_impedance(loop, s) * loop.kvco / (s * loop.n)
    if sampling_delay:
        gain = gain * np.exp(-s * loop.t_ref / 2)
    return gain


def zero_frequency(loop):
    return 1 / (2 * math.pi * loop.r * loop.c1)


def pole_frequency(loop):
    return 1 / (2 * math.pi * loop.tau_pole)


def hand_bandwidth(loop):
    return loop.icp * loop.r * loop.kvco / (2 * math.pi * loop.n)


def unity_gain_frequency(loop):
    # |G| falls monotonically with frequency for this filter, so there is one crossing.
    def excess(log_f):
        return math.log(abs(open_loop_gain(loop, 10.0 ** log_f)))

    low, high = 3.0, math.log10(loop.f_ref)
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("unity gain outside 1 kHz to the reference frequency")
    return 10.0 ** brentq(excess, low, high, xtol=1e-9)


def phase_margin(loop, sampling_delay=True):
    """Phase margin in degrees at the unity-gain frequency."""
    fc = unity_gain_frequency(loop)
    return 180.0 + math.degrees(np.angle(open_loop_gain(loop, fc, sampling_delay)))


def with_bandwidth(loop, fc):
    """The same loop with Icp set for unity gain at fc (the gain is proportional to Icp)."""
    return replace(loop, icp=loop.icp / abs(open_loop_gain(loop, fc)))


def loop_budget(kvco, codes=None, scales=SCALES, dividers=DIVIDERS, **filter_values):
    """Bandwidth and margin over N and rscale = cscale, one row a case."""
    codes = codes or icp_codes(kvco, **filter_values)
    rows = []
    for n in dividers:
        nominal = Loop(icp=icp_from_code(codes[n]), kvco=kvco, n=n, **filter_values)
        for scale in scales:
            loop = at_corner(nominal, scale, scale)
            rows.append({"n": n, "scale": scale, "icp_code": codes[n],
                         "fc": unity_gain_frequency(loop), "pm": phase_margin(loop)})
    return rows


def icp_codes(kvco, target=8e6, dividers=DIVIDERS, **filter_values):
    """Pump code for each N that puts the nominal unity-gain frequency nearest target."""
    if not kvco > 0:
        raise ValueError(f"kvco must be positive, got {kvco}")
    codes = {}
    for n in dividers:
        def miss(code):
            loop = Loop(icp=icp_from_code(code), kvco=kvco, n=n, **filter_values)
            return abs(unity_gain_frequency(loop) - target)
        codes[n] = min(ICP_CODES, key=miss)
    return codes


# strikes

def ring_strike_phase(q, vswing, cnode, gamma_max=GAMMA_MAX):
    """Ring phase displacement in radians from charge q on one ring node, phi = Gmax*Q/(2*Vswing*Cnode).

    vswing is one node's swing and cnode one node's capacitance. A stage switches on the difference
    of its two inputs, which the charge moves by Q/Cnode and which swings 2*Vswing, so the charge
    that Gmax is normalised to is 2*Vswing*Cnode. The linear form holds only for charge well below
    the node's own charge, so a strike of Vswing*Cnode or more is refused.
    """
    node_charge = vswing * cnode
    if not node_charge > 0:
        raise ValueError("vswing and cnode must be positive")
    if abs(q) >= node_charge:
        raise ValueError(f"{q:g} C is not below the node charge {node_charge:g} C")
    return gamma_max * q / (2 * vswing * cnode)


def filter_strike_step(q, kvco, c2):
    """Frequency step in Hz from charge q landing on the C2 node."""
    return kvco * q / c2


# time domain

@dataclass
class State:
    v1: float
    v2: float
    theta: float


def propagate(loop, state, current, dt):
    """Filter and VCO phase (in VCO cycles) after dt with a constant pump current.

    With Q the total charge and d = v2 - v1, dQ/dt = I and dd/dt = I/C2 - d/tau, both exact.
    """
    c1, ct, tau = loop.c1, loop.c_total, loop.tau_pole
    q0 = c1 * state.v1 + loop.c2 * state.v2
    d0 = state.v2 - state.v1
    d_end = current * tau / loop.c2
    decay = math.exp(-dt / tau)

    d = d_end + (d0 - d_end) * decay
    v2 = (q0 + current * dt + c1 * d) / ct
    v2_area = (q0 * dt + current * dt * dt / 2 + c1 * (d_end * dt + (d0 - d_end) * tau * (1 - decay))) / ct
    theta = state.theta + (loop.f0 - loop.kvco * loop.v0) * dt + loop.kvco * v2_area
    return State(v1=v2 - d, v2=v2, theta=theta)


@dataclass
class Response:
    times: np.ndarray
    errors: np.ndarray
    vctrl: np.ndarray


def simulate(loop, cycles, phase_error=0.0, vctrl_offset=0.0, step=0.0, step_cycle=0,
             ring_kicks=(), filter_kicks=()):
    """Loop run with a tri-state PFD, one reference cycle a step, each edge found exactly.

    Reference edge k is at k*Tref, moved by step from edge step_cycle on. Both capacitors start
    at v_lock + vctrl_offset, and the first divider edge comes phase_error after the first
    reference edge at the starting frequency. ring_kicks are (time, VCO cycles) and filter_kicks
    (time, charge on C2). Errors are t_fb - t_ref of the k-th edges (positive: feedback late).
    """
    if cycles < 1:
        raise ValueError("need at least one cycle")
    if abs(phase_error) >= loop.t_ref / 2:
        raise ValueError("initial phase error must be under half a reference period")
    t_ref = loop.t_ref
    vctrl = loop.v_lock + vctrl_offset
    f_start = loop.frequency(vctrl)
    if f_start <= 0:
        raise ValueError("starting frequency is not positive")

    # start half a period ahead of the first reference edge, pump off
    time = -t_ref / 2
    state = State(v1=vctrl, v2=vctrl, theta=loop.n - f_start * (phase_error - time))

    kicks = sorted([(t, "ring", x) for t, x in ring_kicks] + [(t, "filter", x) for t, x in filter_kicks])
    ref_times, fb_times, vctrl_at_ref = [], [], []
    pfd = 0
    next_fb = loop.n

    while len(ref_times) < cycles or len(fb_times) < cycles:
        k = len(ref_times)
        next_ref = k * t_ref + (step if k >= step_cycle else 0.0)
        next_kick = kicks[0][0] if kicks else math.inf
        current = pfd * loop.icp
        horizon = min(next_ref, next_kick)

        # divider edge before the next reference edge or kick?
        ahead = propagate(loop, state, current, horizon - time)
        if ahead.theta >= next_fb:
            if state.theta < next_fb:
                def short(t):
                    return propagate(loop, state, current, t - time).theta - next_fb
                edge = brentq(short, time, horizon, xtol=1e-16)
                state, time = propagate(loop, state, current, edge - time), edge
            fb_times.append(time)
            next_fb += loop.n
            pfd = max(pfd - 1, -1)
            continue

        state, time = ahead, horizon
        if next_kick <= next_ref:
            _, kind, size = kicks.pop(0)
            if kind == "ring":
                state.theta += size
            else:
                state = State(v1=state.v1, v2=state.v2 + size / loop.c2, theta=state.theta)
            continue
        ref_times.append(time)
        vctrl_at_ref.append(state.v2)
        pfd = min(pfd + 1, 1)
        if len(ref_times) > 2 * cycles + 16:
            raise ValueError("divider stopped, no feedback edge for many reference cycles")

    ref_times = np.array(ref_times[:cycles])
    errors = np.array(fb_times[:cycles]) - ref_times
    return Response(times=ref_times, errors=errors, vctrl=np.array(vctrl_at_ref[:cycles]))


def phase_step_response(loop, step, cycles, before=4):
    """Errors after the reference moves by step seconds, from lock; the first is the step's own edge."""
    response = simulate(loop, before + cycles, step=step, step_cycle=before)
    return Response(times=response.times[before:], errors=response.errors[before:],
                    vctrl=response.vctrl[before:])


def settle(loop, phase_error, vctrl_offset, cycles):
    return simulate(loop, cycles, phase_error=phase_error, vctrl_offset=vctrl_offset)


# loop at a characterised corner

def fitted_loop(fit, n, icp, kvco):
    """Loop with the filter of the fit file (its corner's spread already applied)."""
    return Loop(icp=icp, kvco=kvco, n=n, r=fit["r_ohm"], c1=fit["c1_f"], c2=fit["c2_f"], f_ref=1 / fit["tref_s"])


def corner_budget(fit, icp_by_n, table=None):
    """Bandwidth and margin for each N at its own lock point.

    KVCO is the slope of the band that the logic's search picks for N, at the fitted lock Vctrl,
    and icp_by_n is the table code's pump current measured at that Vctrl.
    """
    from isetwin.characterise import lock_point

    rows = []
    for n in DIVIDERS:
        codes = lock_point(fit, n, table=table)
        if n not in icp_by_n or not icp_by_n[n] > 0:
            raise ValueError(f"no pump current for N = {n}")
        loop = fitted_loop(fit, n, icp_by_n[n], codes["kvco"])
        rows.append({"n": n, "band": codes["band"], "vctrl": codes["vctrl"], "kvco": codes["kvco"],
                     "by_rule": codes["by_rule"],
                     "icp_code": codes["icp_code"], "icp": icp_by_n[n],
                     "fc": unity_gain_frequency(loop), "pm": phase_margin(loop)})
    return rows


# pump table proposal

BANDWIDTH_TARGET = 8e6
BANDWIDTH_ROOM = (5.5e6, 12e6)
CODE_STEP_MAX = 0.12


def code_step(code):
    """Relative current step from code to code + 1, with code k giving k + 1 units."""
    return 1 / (code + 1)


def propose_pump_table(fits, nominal="tt", target=BANDWIDTH_TARGET, room=BANDWIDTH_ROOM):
    """Pump code by N from the fits of every corner.

    For each N the code puts the nominal corner's bandwidth nearest target, among the codes that keep
    every corner inside room; failing that, the code with the least excursion outside room. Icp of a
    code is the fit's icp_a, measured at the 4.0 GHz lock Vctrl.
    """
    from isetwin.characterise import lock_point

    if nominal not in fits:
        raise ValueError(f"no fit of the {nominal} corner")
    proposal = {}
    for n in DIVIDERS:
        kvco = {name: lock_point(fit, n, table={d: 0 for d in DIVIDERS})["kvco"] for name, fit in fits.items()}

        def bandwidths(code):
            return {name: unity_gain_frequency(fitted_loop(fit, n, fit["icp_a"][code], kvco[name]))
                    for name, fit in fits.items()}

        def excursion(code):
            worst = 0.0
            for fc in bandwidths(code).values():
                worst = max(worst, math.log(room[0] / fc), math.log(fc / room[1]))
            return worst

        def miss(code):
            return abs(math.log(bandwidths(code)[nominal] / target))

        inside = [code for code in ICP_CODES if excursion(code) <= 0]
        code = min(inside, key=miss) if inside else min(ICP_CODES, key=excursion)
        proposal[n] = {"code": code, "step": code_step(code), "bandwidths": bandwidths(code),
                       "icp": fits[nominal]["icp_a"][code], "inside": bool(inside)}
    return proposal


def main(paths):
    """Print the pump table proposed from fit files (make fits writes them)."""
    from isetwin.characterise import read_fit

    fits = {}
    for path in paths:
        fit = read_fit(path)
        fits[fit["corner"]] = fit
    proposal = propose_pump_table(fits)
    corners = sorted(fits)
    print("| N | code | units | step to next code (%) | Icp at tt (uA) | " +
          " | ".join(f"fc {name} (MHz)" for name in corners) + " |")
    print("|---|---|---|---|---|" + "---|" * len(corners))
    for n, entry in proposal.items():
        fc = " | ".join(f"{entry['bandwidths'][name] / 1e6:.2f}" for name in corners)
        note = "" if entry["inside"] else " (no code keeps every corner inside)"
        print(f"| {n} | {entry['code']} | {entry['code'] + 1} | {100 * entry['step']:.1f} "
              f"| {entry['icp'] * 1e6:.1f} | {fc} |{note}")

    # code k steps by 1/(k+1), so steps of at most 12 % need every code in use at 8 or above
    smallest = min(entry["icp"] for entry in proposal.values())
    units = math.ceil(1 / CODE_STEP_MAX)
    print(f"\nSteps of at most {100 * CODE_STEP_MAX:.0f} % need at least {units} units at every code in use, "
          f"so a unit of at most {smallest / units * 1e6:.2f} uA at tt.")


if __name__ == "__main__":
    import sys

    main(sys.argv[1:])
