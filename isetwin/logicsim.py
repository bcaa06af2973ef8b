"""isetwin_ctrl compiled by Verilator and closed around both loop models through cocotb."""

import json
import os
import sys
from pathlib import Path

from isetwin import loopsim

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
DUT = "isetwin_ctrl"
N_CODES = {10: 0, 12: 1, 14: 2, 16: 3}

# register map
TARGET, STATUS, ERROR, BANDS = 0, 1, 2, 3

OUTPUTS = ("band", "nsel", "icp", "preset", "restart", "arm", "clr", "release")
PULSES = ("restart", "clr", "release")


def build(workdir):
    """Verilator build of the logic for cocotb, at most two compile jobs."""
    from cocotb_tools import runner as cocotb_runner

    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 2
    runner = cocotb_runner.get_runner("verilator")
    runner.build(sources=[RTL / f"{DUT}.sv"], includes=[RTL], hdl_toplevel=DUT,
                 build_dir=Path(workdir) / "sim_build", build_args=["-Wno-fatal", "-O2"],
                 log_file=Path(workdir) / "build.log")
    return runner


def run(workdir, test_module, env, seed=1, testcase=None):
    """Run a cocotb test module against the built logic; returns the results file."""
    runner = build(workdir)
    # the runner hands the simulator this process's sys.path as PYTHONPATH
    for folder in (str(ROOT), str(TESTS)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    env = {"LOGIC_WORKDIR": str(Path(workdir).resolve()), **env}
    results = runner.test(test_module=test_module, hdl_toplevel=DUT, build_dir=Path(workdir) / "sim_build",
                          test_dir=Path(workdir), seed=seed, extra_env=env, testcase=testcase,
                          log_file=Path(workdir) / f"{test_module}.log")
    return Path(results)


def retune_us(fit, workdir):
    """Time in microseconds for the tile's output to settle after a 2.5 to 4.0 GHz change.

    fit is a dict with the keys of a fit file. Both loops start from reset at N = 10 with
    isetwin_ctrl (compiled by Verilator) sequencing them, one reference cycle a model step,
    with random restart offsets from a fixed seed. Once both are locked and armed, N = 16 is
    written to the target register, and the time runs from that write until the output (the
    selected loop's ring frequency averaged over each reference period) last leaves
    4.0 GHz ± 0.1 %. The run goes on until both loops are armed at N = 16 and 1 us more.
    Band search, acquisition and the handover are all inside the figure.

    Raises RuntimeError if the build or the run fails, the change does not complete or the
    output never settles, and ValueError for a fit that is missing a key or garbled.
    """
    loopsim.check_fit(fit)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    fit_path = workdir / "retune_fit.json"
    fit_path.write_text(json.dumps(fit))
    answer = workdir / "retune.json"
    answer.unlink(missing_ok=True)
    try:
        run(workdir, "retune", {"LOGIC_FIT": str(fit_path.resolve()), "LOGIC_ANSWER": str(answer.resolve())})
    except Exception as error:
        raise RuntimeError(f"logic run failed: {error}") from error
    if not answer.is_file():
        raise RuntimeError(f"the retune run wrote no answer, see {workdir / 'retune.log'}")
    result = json.loads(answer.read_text())
    if result.get("error"):
        raise RuntimeError(f"retune failed: {result['error']}")
    return result["retune_us"]


class TileBench:
    """Drives the logic around a loopsim.Tile, one reference period a step.

    The logic is clocked on the selected loop's divided edges inside each step, and the
    model sees the logic's outputs as they stood after the last of them. Pulse outputs held
    for one logic cycle are caught even when two logic cycles fall in one step.
    """

    def __init__(self, dut, fit, seed, restart_share=None):
        self.dut = dut
        self.tile = loopsim.Tile(fit, seed, restart_share)
        self.fit = self.tile.fit
        self.step_count = 0
        self.ticks = 0
        self.freeze_step = 0
        self.violations = []
        self.events = []
        self.pulses = {}
        self.write = None
        self._clear_pulses()

    # signal access

    def out(self, name):
        return int(getattr(self.dut, name).value)

    def loop_out(self, name, x):
        return self.out(f"{name}_{'ab'[x]}")

    def _clear_pulses(self):
        self.pulses = {name: [False, False] for name in PULSES}
        self.pulses["swreq"] = False
        self.pulses["thaw"] = False

    def _catch_pulses(self):
        for name in PULSES:
            for x in (0, 1):
                self.pulses[name][x] |= bool(self.loop_out(name, x))
        self.pulses["swreq"] |= bool(self.out("swreq"))
        self.pulses["thaw"] |= bool(self.out("thaw"))

    def _drive_inputs(self):
        dut, tile = self.dut, self.tile
        for x, name in enumerate("ab"):
            flags = tile.loops[x].flags
            getattr(dut, f"upw_{name}").value = int(flags.upw)
            getattr(dut, f"dnw_{name}").value = int(flags.dnw)
            getattr(dut, f"ckf_{name}").value = int(flags.ckf)
            getattr(dut, f"hold_{name}").value = int(tile.selector.hold[x])
        dut.sel.value = tile.selector.sel
        dut.freeze.value = int(tile.selector.freeze)
        dut.ref_div4.value = tile.ref_div4

    async def tick(self):
        from cocotb.triggers import Timer

        self.dut.clk_ctrl.value = 1
        self.ticks += 1
        await Timer(1, "ns")
        if self.write is not None:
            self.dut.reg_write.value = 0
            self.write = None
        self.dut.clk_ctrl.value = 0
        await Timer(1, "ns")
        self._catch_pulses()

    async def reset(self, selector_too=True):
        """Reset of the logic (and of the selector unless told otherwise)."""
        from cocotb.triggers import Timer

        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        if selector_too:
            self.tile.selector = loopsim.Selector()
        self._drive_inputs()
        await Timer(1, "ns")
        await self.tick()
        await self.tick()
        dut.rst_n.value = 1
        # the logic's own reset synchroniser lets go two clocks later
        await self.tick()
        await self.tick()
        await self.tick()
        self._clear_pulses()
        self.events.append((self.step_count, "reset", None))

    def write_register(self, address, data):
        """Written on the next logic clock."""
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_write.value = 1
        self.write = (address, data)

    # one reference period

    async def step(self, count=1):
        for _ in range(count):
            await self._step()

    async def _step(self):
        tile = self.tile
        selector = tile.selector
        arm_before = [c.arm for c in tile.controls]
        sel_before = selector.sel
        for x, controls in enumerate(tile.controls):
            controls.band = self.loop_out("band", x)
            controls.nsel = self.loop_out("nsel", x)
            controls.icp = self.loop_out("icp", x)
            controls.preset = bool(self.loop_out("preset", x))
            controls.arm = bool(self.loop_out("arm", x))
            controls.restart = self.pulses["restart"][x]
            controls.clr = self.pulses["clr"][x]
            if controls.restart and selector.sel == x:
                self.violations.append(f"step {self.step_count}: restart of the selected loop {'AB'[x]}")
            if controls.arm != arm_before[x]:
                self.events.append((self.step_count, "arm" if controls.arm else "disarm", x))
                # the freeze reaches the logic through two synchronising flops and a register
                if selector.freeze and not tile.reference and self.step_count - self.freeze_step > 3:
                    self.violations.append(f"step {self.step_count}: arm of {'AB'[x]} moved under freeze")
        release = tuple(self.pulses["release"])
        for x in (0, 1):
            if release[x]:
                self.events.append((self.step_count, "release", x))
                if selector.hold[x] and selector.sel == x and not selector.freeze:
                    self.violations.append(f"step {self.step_count}: selected loop {'AB'[x]} released")
        if self.pulses["thaw"]:
            self.events.append((self.step_count, "thaw", None))
        swreq, thaw = self.pulses["swreq"], self.pulses["thaw"]
        self._clear_pulses()

        freeze_before = selector.freeze
        edges = tile.step(swreq=swreq, release=release, thaw=thaw)
        if selector.sel != sel_before:
            self.events.append((self.step_count, "sel", selector.sel))
        if selector.freeze and not freeze_before:
            self.events.append((self.step_count, "freeze", None))
            self.freeze_step = self.step_count
        self.step_count += 1
        self._drive_inputs()
        for _ in range(edges):
            await self.tick()

    async def run_until(self, condition, limit):
        """Steps until condition() holds, then two more so the model has seen the logic's
        last outputs; False if limit steps pass first."""
        for _ in range(limit):
            if condition():
                await self.step(2)
                return True
            await self._step()
        return condition()

    # views

    def status(self):
        value = self.out("status")
        return {"lock": value & 1, "sel": value >> 1 & 1, "arm_a": value >> 2 & 1, "arm_b": value >> 3 & 1,
                "loss": value >> 4 & 1, "busy": value >> 5 & 1, "error_a": value >> 6 & 1,
                "error_b": value >> 7 & 1}

    def settled(self):
        s = self.status()
        return s["lock"] and s["arm_a"] and s["arm_b"] and not s["busy"]

    def output_hz(self):
        return self.tile.output_hz()

    def bands(self):
        return [self.loop_out("band", x) for x in (0, 1)]

    def nsel(self):
        return [self.loop_out("nsel", x) for x in (0, 1)]


def report(name, passed, detail=""):
    """One line a case; a results file in the work folder collects them for the command bench."""
    line = f"case {name}: {'pass' if passed else 'miss'}" + (f" ({detail})" if detail else "")
    print(line, flush=True)
    workdir = os.environ.get("LOGIC_WORKDIR")
    if workdir:
        with open(Path(workdir) / "cases.jsonl", "a") as results:
            results.write(json.dumps({"case": name, "pass": bool(passed), "detail": detail}) + "\n")
    return passed


if __name__ == "__main__":
    fit_file = sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "tests" / "cases" / "standin_tt.json")
    print(f"retune_us = {retune_us(loopsim.load_fit(fit_file), ROOT / 'build' / 'logic' / 'retune'):.3f}")
