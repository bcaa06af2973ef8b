"""Both loops and the selector, one reference cycle a step, for the logic's testbench."""

import random
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import brentq

from isetwin import characterise, model

DIVIDERS = model.DIVIDERS


def load_fit(source):
    """A fit file (path) or dict, checked; returns the dict."""
    if isinstance(source, (str, Path)):
        fit = characterise.read_fit(source)
    else:
        fit = dict(source)
    check_fit(fit)
    return fit


def check_fit(fit):
    characterise.check_fit(fit)
    if not fit["vctrl_min"] < fit["search_vctrl"] < fit["vctrl_max"]:
        raise ValueError("fit search_vctrl must lie inside vctrl_min to vctrl_max")
    threshold = fit.get("pulse_threshold_s")
    if threshold is not None and not 0 < threshold < fit["tref_s"] / 2:
        raise ValueError("fit pulse_threshold_s must lie between 0 and half the reference period")


def pulse_threshold(fit):
    """Width of an unmatched PFD pulse part that sets a flag.

    A fit written before the characterisation measured it takes the PFD reset delay, which is
    about 1.3 times the threshold at tt and slow (pfd bench, schematic).
    """
    return fit.get("pulse_threshold_s") or fit["pfd_reset_s"]


@dataclass
class Controls:
    band: int = 0
    nsel: int = 3
    icp: int = 3
    preset: bool = True
    restart: bool = False
    arm: bool = False
    clr: bool = False
    hold: bool = False

    @property
    def n(self):
        return DIVIDERS[self.nsel]


@dataclass
class Flags:
    upw: bool = False
    dnw: bool = False
    ckf: bool = False


class LoopSim:
    """One loop: filter and ring through model.propagate, a tri-state PFD and the pulse detector.

    Time runs in seconds from the first reference edge. Each step starts on a reference edge
    (when the reference is there) and covers dt. theta counts ring cycles, and a divided edge
    falls each time theta reaches next_edge.
    """

    def __init__(self, fit, rng, vctrl=None, restart_share=None):
        self.fit = load_fit(fit)
        self.rng = rng
        self.restart_share = restart_share
        self.threshold = pulse_threshold(self.fit)
        v = self.fit["search_vctrl"] if vctrl is None else vctrl
        self.state = model.State(v1=v, v2=v, theta=0.0)
        self.time = 0.0
        self.next_edge = 1.0
        self.pfd = 0
        self.pulse_start = 0.0
        self.flags = Flags()
        self.edges = []
        self.restart_offsets = []
        self.curves = [characterise.band_curve(self.fit, band) for band in range(16)]
        self.slopes = [curve.derivative() for curve in self.curves]

    def _on_curve(self, band):
        low, high = self.curves[band].x[0], self.curves[band].x[-1]
        return min(max(self.state.v2, low), high)

    def frequency(self, band):
        return float(self.curves[band](self._on_curve(band)))

    def kick(self, cycles):
        """Ring phase step; the clock detector flags a step above T/8."""
        self.state.theta += cycles
        if abs(cycles) > 1 / 8:
            self.flags.ckf = True

    def _linear(self, controls, icp):
        v = self._on_curve(controls.band)
        f0 = float(self.curves[controls.band](v)) + float(self.slopes[controls.band](v)) * (self.state.v2 - v)
        # a PCHIP end slope can come out as zero, and model.Loop needs a positive KVCO
        kvco = max(float(self.slopes[controls.band](v)), 1.0)
        return model.Loop(icp=icp, kvco=kvco, n=controls.n, r=self.fit["r_ohm"], c1=self.fit["c1_f"],
                          c2=self.fit["c2_f"], f_ref=1 / self.fit["tref_s"], f0=f0, v0=self.state.v2)

    def _current(self, controls, icp):
        gated = controls.hold or controls.preset or (controls.arm and (self.flags.upw or self.flags.dnw))
        current = 0.0 if gated else self.pfd * icp
        # pump out of compliance at either end of the control range
        if (current > 0 and self.state.v2 >= self.fit["vctrl_max"]) or \
           (current < 0 and self.state.v2 <= self.fit["vctrl_min"]):
            current = 0.0
        return current

    def _advance(self, controls, icp, until):
        """Propagate to `until`, or to the next divided edge if that comes first; True at an edge."""
        if self.state.theta >= self.next_edge:
            return True
        current = self._current(controls, icp)
        loop = self._linear(controls, icp)
        ahead = model.propagate(loop, self.state, current, until - self.time)
        if ahead.theta < self.next_edge:
            self.state, self.time = ahead, until
            return False
        start = self.state
        edge = brentq(lambda t: model.propagate(loop, start, current, t - self.time).theta - self.next_edge,
                      self.time, until, xtol=1e-15)
        self.state = model.propagate(loop, start, current, edge - self.time)
        self.time = edge
        return True

    def _clip(self):
        low, high = self.fit["vctrl_min"], self.fit["vctrl_max"]
        self.state = model.State(v1=min(max(self.state.v1, low), high),
                                 v2=min(max(self.state.v2, low), high), theta=self.state.theta)

    def _pfd_move(self, delta):
        self._judge_pulse()
        before = self.pfd
        self.pfd = max(-1, min(1, self.pfd + delta))
        if before == 0 and self.pfd != 0:
            self.pulse_start = self.time

    def _judge_pulse(self):
        if self.pfd != 0 and self.time - self.pulse_start > self.threshold:
            if self.pfd > 0:
                self.flags.upw = True
            else:
                self.flags.dnw = True

    def step(self, controls, dt, reference=True):
        """One step from a reference edge at self.time; returns the divided edges in the step."""
        icp = self.fit["icp_a"][controls.icp]
        if controls.preset:
            v = self.fit["search_vctrl"]
            self.state = model.State(v1=v, v2=v, theta=self.state.theta)
        if controls.restart and reference:
            share = self.rng.random() if self.restart_share is None else self.restart_share
            offset = share / self.frequency(controls.band)
            self.restart_offsets.append(offset)
            self.next_edge = self.state.theta + self.frequency(controls.band) * offset
            self.pfd = 0
            # an early first edge has already set DN when the reference edge comes
            if offset < 0:
                self.next_edge += controls.n
                self.pfd = -1
                self.pulse_start = self.time + offset
        start_theta, stop = self.state.theta, self.time + dt
        if reference:
            self._pfd_move(+1)

        edges = 0
        while self._advance(controls, icp, stop):
            edges += 1
            self.edges.append(self.time)
            self.next_edge += controls.n
            self._pfd_move(-1)
        self._judge_pulse()
        self._clip()

        # clr is a level: pulses inside a cleared step are lost
        if controls.clr:
            self.flags = Flags()
        self.ring_hz = (self.state.theta - start_theta) / dt
        return edges


@dataclass
class Selector:
    """The set terms of cells/selector.sp, one reference period a step; sel 0 is loop A.

    A faulting armed loop hands over to the other loop when that one is armed and healthy, and
    a lone armed B takes the output, while A takes it whenever B is unarmed. Every set term is
    gated by the freeze. A fault of every armed loop sets both pump holds and the freeze, which
    their release and thaw clear once it has gone. There is no request input, so the logic hands
    over by disarming the selected loop.
    """

    sel: int = 0
    hold: list = field(default_factory=lambda: [False, False])
    freeze: bool = False
    handovers: int = 0

    def step(self, arm, faults, release, thaw):
        late = [arm[x] and faults[x] for x in (0, 1)]
        lost = any(late) and all(late[x] or not arm[x] for x in (0, 1))
        for x in (0, 1):
            self.hold[x] = lost or (self.hold[x] and not release[x])
        self.freeze = lost or (self.freeze and not thaw)
        if self.freeze:
            return

        healthy = [arm[x] and not late[x] for x in (0, 1)]
        to_b = (late[0] and healthy[1]) or (arm[1] and not arm[0])
        to_a = (late[1] and healthy[0]) or not arm[1]
        if to_b or to_a:
            sel = 1 if to_b else 0
            self.handovers += sel != self.sel
            self.sel = sel


class Tile:
    """Both loops, the selector and the reference; the testbench steps it between logic clocks."""

    def __init__(self, fit, seed, restart_share=None):
        self.fit = load_fit(fit)
        self.rng = random.Random(seed)
        self.loops = [LoopSim(self.fit, self.rng, restart_share=restart_share) for _ in range(2)]
        self.selector = Selector()
        self.controls = [Controls(), Controls()]
        self.reference = True
        self.ref_edges = 0
        self.pending_shift = 0.0
        self.time = 0.0

    @property
    def tref(self):
        return self.fit["tref_s"]

    def stop_reference(self):
        self.reference = False

    def restore_reference(self):
        """The reference comes back at an arbitrary phase."""
        self.reference = True
        self.pending_shift = self.rng.random() * self.tref

    @property
    def ref_div4(self):
        return (self.ref_edges // 2) % 2

    def step(self, release=(False, False), thaw=False):
        """One reference period; returns the selected loop's divided edges (logic clocks)."""
        dt = self.tref + self.pending_shift
        reference = self.reference and self.pending_shift == 0.0
        self.pending_shift = 0.0
        if reference:
            self.ref_edges += 1
        selected = self.selector.sel
        edges = []
        for x, loop in enumerate(self.loops):
            self.controls[x].hold = self.selector.hold[x]
            edges.append(loop.step(self.controls[x], dt, reference))
        self.time += dt
        faults = [loop.flags.upw or loop.flags.dnw or loop.flags.ckf for loop in self.loops]
        self.selector.step([c.arm for c in self.controls], faults, release, thaw)
        return edges[selected]

    def output_hz(self):
        return self.loops[self.selector.sel].ring_hz
