"""Codes, decks and ngspice runs shared by the whole-IP command benches."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from isetwin import characterise
from isetwin.measure import crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
N = 16
TARGET_HZ = 4.0e9
TREF = 4e-9
TEDGE = 20e-12
TSTART = 1e-9

# The whole IP's operating point converges at tt only without a node shunt and at slow and
# fast only with one (1 Gohm, for the counters' floating flop stacks).
SHUNT = {"tt": None}
DEFAULT_SHUNT = 1e9

# Maximum time step. Against 1 ps a coarser step runs the rings slow (0.02 % at 2 ps, 0.06 % at
# 3 ps), which the Vctrl search takes out because it runs at the same step. At 3 ps clkmux and
# outbuf also place the output's edges 1 to 2 ps late, so the switchover runs stay at 2 ps. A bench
# that reads no output edge may set its own Corner.max_step.
STEPS = {}
STEP = 2e-12

# Edges before this time come from the powered-up start, not from the circuit's operation.
START_EDGES = 0.5e-9

# ring runs of the band search and the Vctrl fit
SHORT = 1.7e-9
SETTLE = 0.3e-9

# Singular-matrix warnings of the gmin steps are left out, because the operating point
# recovers from them.
ERRORS = re.compile(r"^\s*error|timestep too small|aborted|no convergence", re.IGNORECASE)


@dataclass
class Corner:
    name: str
    vdd: float
    cscale: float
    folder: Path
    header: Path
    netlist: Path
    max_step: float = None

    @classmethod
    def from_environment(cls):
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                cscale=float(os.environ["SIGNOFF_CSCALE"]),
                folder=Path(os.environ["SIGNOFF_DIR"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            )
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing} is not set") from None

    @property
    def shunt(self):
        return SHUNT.get(self.name, DEFAULT_SHUNT)

    @property
    def step(self):
        return self.max_step or STEPS.get(self.name, STEP)


def bits(code, width=4):
    return [(code >> bit) & 1 for bit in range(width)]


def n_code(n=N):
    if n not in (10, 12, 14, 16):
        raise ValueError(f"N = {n} is not 10, 12, 14 or 16")
    return bits(n // 2 - 5, 2)


def includes(corner, extra=()):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'cells' / name}" for name in ("loop.sp", "isetwin.sp", *extra)]
    return lines


def pulse_rest(prefix, path=ROOT / "cells" / "pulsedet.sp"):
    """.ic pairs that hold the pulse detector's delay copies and flags at rest (UP and DN low).

    Without them the operating point fails even for one loop at tt, once the netlist's order
    changes. The copies are inverting stages named by chain, copy letter and stage (ua1 ... ub6,
    then upd), so the rest level alternates along each chain.
    """
    text = Path(path).read_text()
    nodes = set(re.findall(r"\b([ud][a-z]\d+)\b", text))
    pairs = []
    for chain, end in (("u", "upd"), ("d", "dnd")):
        stages = sorted(
            (node for node in nodes if node[0] == chain),
            key=lambda node: (node[1], int(node[2:])),
        ) + [end]
        pairs += [(f"{prefix}{node}", "{vdd}" if index % 2 == 0 else "0") for index, node in enumerate(stages)]
        if f"{chain}flag" in text:
            pairs += [(f"{prefix}{chain}flag", "0"), (f"{prefix}{chain}flagn", "{vdd}")]
    return pairs


def ic_lines(pairs):
    lines = []
    for index in range(0, len(pairs), 4):
        chunk = " ".join(f"v({node})={value}" for node, value in pairs[index:index + 4])
        lines.append((".ic " if index == 0 else "+ ") + chunk)
    return lines


# The runs start powered up (uic) from the .ic values: the loops' bias from a small operating
# point, Vctrl, the held ring stages and the latches. The whole loop's own operating point fails
# at some Vctrl values and, once the netlist's order changes, at every one tried (tt).
def options(corner):
    shunt = f" rshunt={corner.shunt:g}" if corner.shunt else ""
    return f".options method=trap reltol=1e-3 itl4=40 klu{shunt}"


def code_lines(prefix, band, icp, n=N):
    """Code pins of one loop, each tied to logic or ground through 1 kohm."""
    lines = []
    pins = [(f"band_{prefix}{bit}", value) for bit, value in enumerate(bits(band))]
    pins += [(f"n_{prefix}{bit}", value) for bit, value in enumerate(n_code(n))]
    pins += [(f"icp_{prefix}{bit}", value) for bit, value in enumerate(bits(icp))]
    for pin, value in pins:
        lines.append(f"R{pin} {'logic' if value else '0'} {pin} 1k")
    return lines


def note(corner, text):
    """A line of the bench's own log; signoff takes every printed line for a figure."""
    with (corner.folder / "bench.log").open("a") as log:
        log.write(text + "\n")


class StartFailure(RuntimeError):
    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


def run_ngspice(corner, name, text):
    """Run one deck in the corner's folder; any error, abort or missing end mark fails."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as out:
        code, cpu = characterise.run_process(["ngspice", "-b", deck.name], corner.folder, out)
    output = log.read_text(errors="replace")
    stall = re.search(r"operating point could not be simulated|timestep too small;.*", output, re.IGNORECASE)
    if stall:
        raise StartFailure(f"{deck.name}: {stall.group(0)} (see {log.name})", cpu)
    if code != 0:
        raise RuntimeError(f"{deck.name}: ngspice exit code {code}, see {log.name}")
    found = [line for line in output.splitlines() if ERRORS.search(line)]
    if found:
        raise RuntimeError(f"{deck.name}: {found[0].strip()} (see {log.name})")
    if f"{name}_done" not in output:
        raise RuntimeError(f"{deck.name}: the run did not reach its end, see {log.name}")
    return cpu


# The operating point with Vctrl held by .ic fails for a few Vctrl values and converges a
# fraction of a millivolt away (tt, 0.3473 V failed and 0.3470 V converged). A run can also
# stall at a d2s edge with "timestep too small" (fast, 3 ps step), and another start gets past
# it. A failed run is therefore tried again this far off. 0.5 mV is under 2 MHz of ring frequency.
NUDGES = (0.0, 0.2e-3, -0.2e-3, 0.5e-3, -0.5e-3)


def run_started(corner, name, make, vctrl):
    """Run make(vctrl) and, if it does not start, the nudged Vctrl values; returns cpu and Vctrl."""
    cpu = 0.0
    for nudge in NUDGES:
        try:
            return cpu + run_ngspice(corner, name, make(vctrl + nudge)), vctrl + nudge
        except StartFailure as failure:
            cpu += failure.cpu
            log = corner.folder / f"{name}.log"
            if log.is_file():
                log.rename(corner.folder / f"{name}.stalled{nudge * 1e3:+.1f}mV.log")
            note(corner, f"{failure}, Vctrl nudged")
    raise RuntimeError(f"{name}: no run gets through at any Vctrl within 0.5 mV of {vctrl:.5f} V")


# bias point

BIAS = """\
* bias: pump and ring bias of one loop at Vctrl {vctrl:.6f} V, pump code {icp}
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.6f}
{codes}
Roff off 0 1k
Rpreset preset 0 1k
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Xpump up upb dn dnb off preset icp0 icp1 icp2 icp3 vctrl vdd 0 pump
Xbias vctrl vbn vbp vdd 0 vcobias
.options rshunt=1e14
.control
op
print all
echo "{name}_done"
.endc
.end
"""


def bias_point(corner, vctrl, icp, name="bias"):
    """Node voltages of the pump and the ring bias at rest, for a powered-up start."""
    codes = "\n".join(f"R{bit} {'vdd' if value else '0'} icp{bit} 1k" for bit, value in enumerate(bits(icp)))
    text = BIAS.format(vctrl=vctrl, icp=icp, header=corner.header, netlist=corner.netlist, codes=codes, name=name)
    cpu = run_ngspice(corner, name, text)
    found = dict(re.findall(r"^(x(?:pump|bias)\.\w+|vb[np]) = (\S+)", (corner.folder / f"{name}.log").read_text(), re.M))
    if "vbn" not in found or not any(node.startswith("xpump.") for node in found):
        raise RuntimeError(f"{name}: no pump or ring bias voltages in {name}.log")
    return {node: float(value) for node, value in found.items()}, cpu


def biased(prefix, bias):
    return [(f"{prefix}{node}", f"{value:.6f}") for node, value in bias.items()]


# codes by the logic's rule

@dataclass
class Codes:
    band: int
    vctrl: float
    kvco: float
    icp: int
    divider_delay: float
    frequency: float


def ring_deck(corner, name, band, vctrl, stop, bias):
    """Loop A under hold with its pump off, so Vctrl stays where the .ic puts it."""
    lines = [f"* {name}: loop ring under hold, band {band}, vctrl {vctrl:.5f} V"]
    lines += includes(corner)
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vlogic logic 0 {vdd}",
        "",
        "* reference through 50 ohm into refbuf, whose second output sees the other loop's PFD",
        f"Vref rs 0 pulse(0 {{vdd}} {TSTART:g} {TEDGE:g} {TEDGE:g} {TREF / 2 - TEDGE:g} {TREF:g})",
        "Rsrc rs refin 50",
        "Cpad refin 0 200f",
        "Xref refin ref refb vdd 0 refbuf",
        "Xother refb 0 0 oup oupb odn odnb vdd 0 pfd",
        "",
        *code_lines("a", band, 0),
        "Rpreset 0 preset_a 1k",
        "Rrestart 0 restart_a 1k",
        "Rarm 0 arm_a 1k",
        "Rhold logic hold_a 1k",
        "Rclr logic clr_a 1k",
        "Xl ref band_a0 band_a1 band_a2 band_a3 n_a0 n_a1 icp_a0 icp_a1 icp_a2 icp_a3 preset_a",
        "+ restart_a arm_a hold_a clr_a clk clkb div upw dnw ckf vdd 0 loop",
        "",
        "* loads of the IP on the clocks and the divided clock",
        "Xmux clk clkb 0 0 0 0 0 0 tile vdd 0 clkmux",
        "Xout tile clk_out vdd 0 outbuf",
        "Cload clk_out 0 50f",
        "Xdivmux div 0 0 clk_ctrl vdd 0 divmux",
        "Xctrl 0 logic clk_ctrl ctrl_n INVx2_ASAP7_75t_R",
        "",
        *ic_lines([
            ("xl.rstdiv", "{vdd}"), ("xl.vctrl", f"{vctrl:.6f}"), ("xl.xfilter.zero", f"{vctrl:.6f}"),
            ("xl.r0p", "{vdd}"), ("xl.r0n", "{vdd-0.3}"), ("xl.r2p", "{vdd}"), ("xl.r2n", "{vdd-0.3}"),
            *pulse_rest("xl.xpulse."), *biased("xl.", bias),
        ]),
        options(corner),
        f".tran {corner.step:g} {stop:g} uic",
        "",
        ".control",
        "set num_threads=1",
        "save v(clk) v(div) v(ref)",
        "run",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat v(clk) v(div) v(ref)",
        f'echo "{name}_done"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_point(corner, name, band, vctrl, stop, settle):
    """Ring frequency after settle, and the first divided edge's lag behind N ring periods."""
    cpu, vctrl = run_started(
        corner, name,
        lambda value: ring_deck(corner, name, band, value, stop, bias_point(corner, value, 0)[0]),
        vctrl,
    )
    data = read_table(corner.folder / f"{name}.dat", need=["v(clk)", "v(div)", "v(ref)"])
    t = data["time"]
    if t[-1] < 0.999 * stop:
        raise RuntimeError(f"{name}: run ended at {t[-1]:.4g} s, before {stop:.4g} s")
    level = corner.vdd / 2
    rises = crossings(t, data["v(clk)"], level, "rise")
    rises = rises[rises >= settle]
    if rises.size < 3:
        # a slow band at the slow corner's low search point, so the run is made longer
        if stop < 2 * SHORT:
            frequency, delay, vctrl, more = ring_point(corner, name, band, vctrl, 2 * stop, settle)
            return frequency, delay, vctrl, cpu + more
        raise RuntimeError(f"{name}: {max(rises.size - 1, 0)} ring periods after {settle:g} s, need 2")
    frequency = (rises.size - 1) / (rises[-1] - rises[0])

    # The dividers restart on the first reference edge, so N ring periods later a divided edge
    # would meet the next reference edge if the ring ran at the target.
    # edges of the powered-up start itself are left out
    delay = None
    ref = crossings(t, data["v(ref)"], level, "rise")
    div = crossings(t, data["v(div)"], level, "rise")
    ref, div = ref[ref > START_EDGES], div[div > START_EDGES]
    if ref.size and div.size and div[-1] > ref[0] + 0.5 * TREF:
        delay = div[div > ref[0]][0] - ref[0] - N / frequency
    return frequency, delay, vctrl, cpu


LONG_NEAR = 1e-4


def pick_codes(corner, log=None):
    """Codes by the logic's rule, measured on the loop's own ring.

    The band comes from sign-only trials at the pump's preset level, as characterise.search_band
    runs them, and Vctrl from a secant search in that band. The model's fit comes from a bare ring
    that runs about 2 % away from the loop's loaded one, which is too far to start in lock.
    """
    log = log or (lambda text: note(corner, text))

    # Preset ties Vctrl to the pump's divider node vpre, which no DC current leaves, so the
    # search point is vpre at any Vctrl. The model's own preset run, with Vctrl left floating,
    # fails its operating point at fast.
    bias, cpu = bias_point(corner, 0.3, 0)
    search = bias["xpump.vpre"]
    short, settle = SHORT, SETTLE

    band = 0
    found = {}
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        found[trial], _, _, seconds = ring_point(corner, f"trial{trial}", trial, search, short, settle)
        cpu += seconds
        log(f"band {trial} at {search:.4f} V: {found[trial] / 1e9:.4f} GHz")
        if found[trial] < TARGET_HZ:
            band = trial
    if band not in found:
        found[band], _, _, seconds = ring_point(corner, f"trial{band}", band, search, short, settle)
        cpu += seconds
    frequency = found[band]

    # Secant on Vctrl in that band with short runs, then one long run that also gives the
    # divider's delay from the reference edge. The ring slows for several ns after its start
    # while its bias settles (245 to 254 ps in 5 ns at slow), so the long run's frequency is read
    # over its last 2.5 ns and only its own error is corrected with the short runs' slope.
    points = [(search, frequency)]
    vctrl = search + (TARGET_HZ - frequency) / 3e9
    for step in range(4):
        frequency, _, vctrl, seconds = ring_point(corner, f"fit{step}", band, vctrl, short, settle)
        cpu += seconds
        log(f"band {band} at {vctrl:.5f} V: {frequency / 1e9:.5f} GHz")
        points.append((vctrl, frequency))
        # Short runs read a few tenths of a percent off while the bias settles, so the slope of
        # two points a few mV apart can come out flat or negative at slow. The slope is fitted
        # through every point from the search point on instead.
        kvco = np.polyfit(*zip(*points), 1)[0]
        if kvco <= 0:
            raise RuntimeError(f"ring frequency does not rise with Vctrl in band {band}")
        f1 = frequency
        vctrl = vctrl + (TARGET_HZ - f1) / kvco
        if abs(f1 / TARGET_HZ - 1) < 3e-3:
            break

    # A second long run takes out the short runs' slope error, which left 0.3 % at slow near
    # the top of the Vctrl range. When the first long run already lands within LONG_NEAR, that
    # error is a fraction of it, so the second run is left out.
    stop = TSTART + TREF + 0.6e-9
    points = []
    for name in ("fit", "fit_again"):
        frequency, delay, vctrl, seconds = ring_point(corner, name, band, vctrl, stop, stop - 2.5e-9)
        cpu += seconds
        log(f"band {band} at {vctrl:.5f} V: {frequency / 1e9:.5f} GHz over {stop * 1e9:.1f} ns")
        points.append((vctrl, frequency))
        if len(points) == 2 and abs(points[1][0] - points[0][0]) > 1e-3:
            kvco = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
            if kvco <= 0:
                raise RuntimeError(f"ring frequency does not rise with Vctrl in band {band}")
        vctrl += (TARGET_HZ - frequency) / kvco
        if abs(frequency / TARGET_HZ - 1) < LONG_NEAR:
            break
    if delay is None:
        raise RuntimeError("the long ring run gave no divided edge")
    icp = characterise.pump_table()[N]
    return Codes(band, vctrl, kvco, icp, delay, frequency), cpu


# whole-IP deck parts

def supplies():
    return ["Vdd vdd 0 {vdd}", "Vlogic logic 0 {vdd}", ""]


def reference(tshift=0.0):
    """Reference through 50 ohm with 20 ps edges; edges after the first come tshift late."""
    first = f"{TSTART:g} 0 {TSTART + TEDGE:g} {{vdd}} {TSTART + TREF / 2:g} {{vdd}} {TSTART + TREF / 2 + TEDGE:g} 0"
    return [
        f"Vfirst rs1 0 pwl(0 0 {first})",
        f"Vtrain rs rs1 pulse(0 {{vdd}} {TSTART + TREF + tshift:g} {TEDGE:g} {TEDGE:g} {TREF / 2 - TEDGE:g} {TREF:g})",
        "Rsrc rs refin 50",
        "Cpad refin 0 200f",
        "",
    ]


def controls(clear_until=1.6e-9, arm_at=1.7e-9, reset_until=0.5e-9):
    """Logic outputs: flags cleared after the rings have started, then both loops armed.

    Releases and thaw are high for the first 0.5 ns, as the logic holds them in reset, because
    the powered-up start can set the holds before the selector's gates have settled.
    """
    return [
        f"Vclr clrs 0 pwl(0 {{vdd}} {clear_until:g} {{vdd}} {clear_until + TEDGE:g} 0)",
        f"Varm arms 0 pwl(0 0 {arm_at:g} 0 {arm_at + TEDGE:g} {{vdd}})",
        f"Vreset resets 0 pwl(0 {{vdd}} {reset_until:g} {{vdd}} {reset_until + TEDGE:g} 0)",
        "Rclra clrs clr_a 1k",
        "Rclrb clrs clr_b 1k",
        "Rarma arms arm_a 1k",
        "Rarmb arms arm_b 1k",
        "Rprea 0 preset_a 1k",
        "Rpreb 0 preset_b 1k",
        "Rrela resets release_a 1k",
        "Rrelb resets release_b 1k",
        "Rresta 0 restart_a 1k",
        "Rrestb 0 restart_b 1k",
        "Rthaw resets thaw 1k",
        "",
    ]


def instance():
    """The IP with the tile's 50 fF, the logic's clock pin and its flag inputs."""
    return [
        "Xip refin",
        "+ band_a0 band_a1 band_a2 band_a3 n_a0 n_a1 icp_a0 icp_a1 icp_a2 icp_a3 preset_a restart_a arm_a clr_a release_a",
        "+ band_b0 band_b1 band_b2 band_b3 n_b0 n_b1 icp_b0 icp_b1 icp_b2 icp_b3 preset_b restart_b arm_b clr_b release_b",
        "+ thaw clk_out clk_ctrl sel pol hold_a hold_b freeze upw_a dnw_a ckf_a upw_b dnw_b ckf_b vdd 0 isetwin",
        "Cload clk_out 0 50f",
        "Xctrl 0 logic clk_ctrl ctrl_n INVx2_ASAP7_75t_R",
        *[f"C{flag.replace('_', '')} {flag} 0 0.5f" for flag in
          ("upw_a", "dnw_a", "ckf_a", "upw_b", "dnw_b", "ckf_b")],
        "",
    ]


def start_in_lock(vctrl, bias, b_shift=0.0):
    """Dividers held until the first reference edge, Vctrl at its lock value, selector on A.

    Stages 0 and 2 of each ring are held apart because the operating point does not converge
    from the ring's balance point. Both rings start alike, so their edges come out together, as
    those of two loops locked to one reference do. b_shift (V) moves the low side of loop B's held
    stages, which starts B a few ps away from A (later for a positive shift).
    """
    nodes = [(f"xip.x{loop}.rstdiv", "{vdd}") for loop in "ab"]
    nodes += [(f"xip.x{loop}.{node}", f"{vctrl:.6f}") for loop in "ab" for node in ("vctrl", "xfilter.zero")]
    for loop, low in (("a", "{vdd-0.3}"), ("b", f"{{vdd-0.3{b_shift:+.6f}}}" if b_shift else "{vdd-0.3}")):
        for stage in ("r0", "r2"):
            nodes += [(f"xip.x{loop}.{stage}p", "{vdd}"), (f"xip.x{loop}.{stage}n", low)]
    nodes += pulse_rest("xip.xa.xpulse.") + pulse_rest("xip.xb.xpulse.")
    nodes += biased("xip.xa.", bias) + biased("xip.xb.", bias)
    nodes += SELECTOR_START
    return ic_lines(nodes) + [""]


# request latch, retiming flops and divmux on loop A, pump holds and freeze clear
SELECTOR_START = [
    ("xip.xsel.req", "0"), ("xip.xsel.req_n", "{vdd}"),
    ("xip.xsel.hold_an", "{vdd}"), ("xip.xsel.hold_bn", "{vdd}"), ("xip.xsel.freeze_n", "{vdd}"),
    *[(f"xip.xsel.{flop}", "0") for flop in ("ua", "ub", "ta", "tb")],
    *[(f"xip.xsel.{flop}_n", "{vdd}") for flop in ("ua", "ub", "ta", "tb")],
    ("xip.xdivmux.xfa.s", "{vdd}"), ("xip.xdivmux.xfb.s", "{vdd}"),
]


def run_and_write(name, saved):
    """Control block: one thread, run, and write the saved vectors to NAME.dat."""
    return [
        ".control",
        "set num_threads=1",
        f"save {saved}",
        "run",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat {saved}",
        f'echo "{name}_done"',
        ".endc",
        ".end",
    ]
