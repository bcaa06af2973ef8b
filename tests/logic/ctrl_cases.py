"""Self-checking cases of isetwin_ctrl closed around both loop models."""

import copy

import cocotb

from isetwin import characterise, loopsim
from isetwin.logicsim import BANDS, ERROR, N_CODES, ROOT, TARGET, TileBench, report

F_REF = 250e6
RESOLUTION = 0.01
COLD_START_STEPS = 3000
CHANGE_STEPS = 3000


def corner_fit(corner):
    """The model bench's fit where it is committed, the stand-in otherwise."""
    for path in (ROOT / "isetwin" / "fits" / f"{corner}.json", ROOT / "tests" / "cases" / f"standin_{corner}.json"):
        if path.is_file():
            return loopsim.load_fit(path), path.name
    raise FileNotFoundError(f"no fit for corner {corner}")


def scaled(fit, factor):
    fit = copy.deepcopy(fit)
    for band in fit["bands"]:
        band["f_hz"] = [f * factor for f in band["f_hz"]]
    return fit


def seed_of(name):
    return sum(ord(c) * (k + 1) for k, c in enumerate(name))


def within(value, target, share):
    return abs(value / target - 1) <= share


def order(events, kinds):
    """Steps of the first event of each (kind, loop) in turn, or None if one is missing."""
    steps, start = [], -1
    for kind, loop in kinds:
        found = [s for s, k, x in events if k == kind and x == loop and s >= start]
        if not found:
            return None
        start = found[0]
        steps.append(start)
    return steps


async def cold_start(bench, steps=COLD_START_STEPS):
    await bench.reset()
    return await bench.run_until(bench.settled, steps)


def right_bands(fit, target):
    """Bands a search may end on: just below the target at the search point, within the trial's resolution."""
    def at_search(band):
        return characterise.band_frequency(fit, band, fit["search_vctrl"])
    return [b for b in range(16) if at_search(b) < target * (1 + RESOLUTION)
            and (b == 15 or at_search(b + 1) > target * (1 - RESOLUTION))]


def check_locked(bench, n, fit):
    """Problems of a settled tile at divider n; empty when all is well."""
    problems = []
    target = n * F_REF
    expected = right_bands(fit, target)
    if not bench.settled():
        problems.append(f"not settled: {bench.status()}")
    if bench.nsel() != [N_CODES[n]] * 2:
        problems.append(f"nsel {bench.nsel()}")
    if not all(band in expected for band in bench.bands()):
        problems.append(f"bands {bench.bands()}, expected {expected}")
    if not within(bench.output_hz(), target, 1e-3):
        problems.append(f"output {bench.output_hz() / 1e9:.4f} GHz")
    return problems + bench.violations


async def change(bench, n):
    """Frequency change; the output must stay within 2 % of the old or new frequency."""
    old = bench.output_hz()
    bench.write_register(TARGET, N_CODES[n])
    await bench.step(4)
    worst = 0.0
    for _ in range(CHANGE_STEPS):
        f = bench.output_hz()
        worst = max(worst, min(abs(f / old - 1), abs(f / (n * F_REF) - 1)))
        if bench.settled() and bench.nsel() == [N_CODES[n]] * 2:
            break
        await bench.step()
    return worst


# cold start

async def cold_start_case(dut, corner):
    fit, source = corner_fit(corner)
    bench = TileBench(dut, fit, seed_of(corner))
    done = await cold_start(bench)
    problems = [] if done else ["did not settle"]
    problems += check_locked(bench, 16, fit)
    steps = order(bench.events, [("arm", 1), ("sel", 1), ("arm", 0)])
    if steps is None:
        problems.append(f"B was not armed and selected before A was armed: {bench.events}")
    restarts = len(bench.tile.loops[0].restart_offsets)
    detail = f"{source}, settled at step {bench.step_count}, bands {bench.bands()}, A restarts {restarts}"
    report(f"cold start {corner}", not problems, "; ".join(problems) or detail)


@cocotb.test()
async def cold_start_tt(dut):
    await cold_start_case(dut, "tt")


@cocotb.test()
async def cold_start_slow(dut):
    await cold_start_case(dut, "slow")


@cocotb.test()
async def cold_start_fast(dut):
    await cold_start_case(dut, "fast")


# every ordered pair of N, and the 2.5 to 4.0 GHz change both ways

@cocotb.test()
async def frequency_changes(dut):
    fit, source = corner_fit("tt")
    bench = TileBench(dut, fit, 11)
    if not await cold_start(bench):
        report("frequency changes", False, "cold start did not settle")
        return
    n = 16
    for following in (10, 12, 14, 16, 12, 10, 14, 12, 16, 14, 10, 16, 10):
        start = bench.step_count
        worst = await change(bench, following)
        problems = check_locked(bench, following, fit)
        if worst > 0.02:
            problems.append(f"output {worst * 100:.2f} % away from both frequencies")
        detail = f"{bench.step_count - start} steps, worst departure {worst * 100:.2f} %"
        name = f"change N {n} to {following}"
        if (n, following) in ((10, 16), (16, 10)):
            name += f" ({n * F_REF / 1e9:.1f} to {following * F_REF / 1e9:.1f} GHz)"
        report(name, not problems, "; ".join(problems) or detail)
        bench.violations.clear()
        n = following


# band search over targets in every band, from random restart offsets

async def band_search_case(dut, corner):
    base, source = corner_fit(corner)
    target = 16 * F_REF
    for band in range(16):
        # put the target halfway between this band and the next at the search point
        low = characterise.band_frequency(base, band, base["search_vctrl"])
        high = characterise.band_frequency(base, band + 1, base["search_vctrl"]) if band < 15 else low * 1.06
        fit = scaled(base, target / (low * high) ** 0.5)
        bench = TileBench(dut, fit, 100 + band)
        done = await cold_start(bench)
        problems = ([] if done else ["did not settle"]) + check_locked(bench, 16, fit)
        offsets = [o * 1e12 for loop in bench.tile.loops for o in loop.restart_offsets]
        detail = f"bands {bench.bands()}, {len(offsets)} restarts, offsets {min(offsets):.0f} to {max(offsets):.0f} ps"
        report(f"band search to band {band} at {corner}", not problems, "; ".join(problems) or detail)


@cocotb.test()
async def band_search_tt(dut):
    await band_search_case(dut, "tt")


@cocotb.test()
async def band_search_slow(dut):
    await band_search_case(dut, "slow")


@cocotb.test()
async def band_search_fast(dut):
    await band_search_case(dut, "fast")


@cocotb.test()
async def trial_resolution(dut):
    """Targets 1.5 % either side of a band at the search point must end on that band or the one
    below, with the restart offset at either end of 0 to T and at -0.75 T (an early first edge,
    as the first loop's -185 ps at 4 GHz)."""
    base, source = corner_fit("tt")
    target = 16 * F_REF
    for band in (3, 8, 12):
        at_search = characterise.band_frequency(base, band, base["search_vctrl"])
        for side, expected in ((+1, band), (-1, band - 1)):
            for share in (-0.75, 0.0, 0.999):
                fit = scaled(base, target / (at_search * (1 + side * 0.015)))
                bench = TileBench(dut, fit, 200 + band, restart_share=share)
                done = await cold_start(bench)
                problems = ([] if done else ["did not settle"]) + check_locked(bench, 16, fit)
                if bench.bands() != [expected] * 2:
                    problems.append(f"bands {bench.bands()}, expected {expected}")
                name = f"trial resolution, target {side * 1.5:+.1f} % from band {band}, restart offset {share:+.3f} T"
                report(name, not problems, "; ".join(problems) or f"bands {bench.bands()}")


# targets that no band reaches

@cocotb.test()
async def unreachable_above(dut):
    """4.0 GHz beyond band 15, 3.5 GHz inside: cold start fails on B, a change to N 14 works,
    and a change back to N 16 fails on the spare and leaves the tile on the other loop."""
    base, source = corner_fit("slow")
    top = characterise.band_frequency(base, 15, base["vctrl_max"])
    fit = scaled(base, 3.9e9 / top)
    bench = TileBench(dut, fit, 21)
    await bench.reset()
    await bench.run_until(lambda: bench.status()["error_b"], 2 * COLD_START_STEPS)
    await bench.step(50)
    s = bench.status()
    problems = []
    if not (s["error_b"] and not s["arm_b"] and s["sel"] == 0 and not s["lock"]):
        problems.append(f"cold start at 4.0 GHz: {s}")
    report("no band reaches 4.0 GHz, cold start", not problems, "; ".join(problems) or "error on B, B disarmed, tile on A")

    await change(bench, 14)
    problems = check_locked(bench, 14, fit)
    report("no band reaches 4.0 GHz, change to 3.5 GHz", not problems, "; ".join(problems))

    bench.write_register(TARGET, N_CODES[16])
    spare = 1 - bench.status()["sel"]
    await bench.run_until(lambda: bench.status()[f"error_{'ab'[spare]}"], CHANGE_STEPS)
    await bench.step(50)
    s = bench.status()
    problems = []
    if not (s[f"error_{'ab'[spare]}"] and not s[f"arm_{'ab'[spare]}"] and s["sel"] == 1 - spare and s["lock"]):
        problems.append(f"{s}")
    if not within(bench.output_hz(), 14 * F_REF, 1e-3):
        problems.append(f"output {bench.output_hz() / 1e9:.4f} GHz")
    problems += bench.violations
    report("no band reaches 4.0 GHz, change from 3.5 GHz", not problems,
           "; ".join(problems) or f"error on {'AB'[spare]}, tile stays on {'AB'[1 - spare]} at 3.5 GHz")


@cocotb.test()
async def unreachable_below(dut):
    base, source = corner_fit("fast")
    bottom = characterise.band_frequency(base, 0, base["search_vctrl"])
    fit = scaled(base, 2.7e9 / bottom)
    bench = TileBench(dut, fit, 22)
    problems = [] if await cold_start(bench) else ["cold start at 4.0 GHz did not settle"]
    bench.write_register(TARGET, N_CODES[10])
    spare = 1 - bench.status()["sel"]
    await bench.run_until(lambda: bench.status()[f"error_{'ab'[spare]}"], CHANGE_STEPS)
    await bench.step(50)
    s = bench.status()
    if not (s[f"error_{'ab'[spare]}"] and not s[f"arm_{'ab'[spare]}"] and s["sel"] == 1 - spare and s["lock"]):
        problems.append(f"{s}")
    if not within(bench.output_hz(), 16 * F_REF, 1e-3):
        problems.append(f"output {bench.output_hz() / 1e9:.4f} GHz")
    problems += bench.violations
    report("2.5 GHz below band 0", not problems,
           "; ".join(problems) or f"error on {'AB'[spare]}, tile stays on {'AB'[1 - spare]} at 4.0 GHz")


# loss and return of the reference

async def reference_loss(bench, fit, n, name, lost_steps=40):
    """Stops the reference, checks hold, arm and lock while it is away, then the return order."""
    problems = []
    sel = bench.tile.selector.sel
    f_before = bench.output_hz()
    bench.tile.stop_reference()
    stop = bench.step_count
    lock_fell = None
    for _ in range(lost_steps):
        await bench.step()
        if lock_fell is None and not bench.out("lock"):
            lock_fell = bench.step_count - stop
    freeze = [s for s, k, _ in bench.events if k == "freeze" and s >= stop]
    if not freeze or freeze[0] - stop > 2:
        problems.append(f"no hold within 2 periods ({freeze[:1]})")
    if lock_fell is None or lock_fell > 10:
        problems.append(f"lock fell after {lock_fell} periods")
    if bench.tile.selector.sel != sel:
        problems.append("selection moved while the reference was away")
    drift = abs(bench.output_hz() / f_before - 1)
    if drift > 0.02:
        problems.append(f"output drifted {drift * 100:.2f} %")

    back = bench.step_count
    bench.tile.restore_reference()
    await bench.run_until(bench.settled, CHANGE_STEPS)
    spare = 1 - sel
    steps = order([e for e in bench.events if e[0] >= back],
                  [("release", spare), ("arm", spare), ("thaw", None), ("sel", spare), ("release", sel), ("arm", sel)])
    if steps is None:
        problems.append("return did not run release, arm, thaw, handover, release, arm in that order")
    problems += check_locked(bench, n, fit)
    report(name, not problems, "; ".join(problems) or
           f"lock fell after {lock_fell} periods, return sequence at steps {[s - back for s in steps]}")


@cocotb.test()
async def reference_lost_in_lock(dut):
    fit, source = corner_fit("tt")
    bench = TileBench(dut, fit, 31)
    if not await cold_start(bench):
        report("reference lost in lock and returning", False, "cold start did not settle")
        return
    await bench.step(100)
    await reference_loss(bench, fit, 16, "reference lost in lock and returning")


@cocotb.test()
async def reference_lost_mid_retune(dut):
    fit, source = corner_fit("tt")
    bench = TileBench(dut, fit, 32)
    if not await cold_start(bench):
        report("reference lost mid-retune and returning", False, "cold start did not settle")
        return
    bench.write_register(TARGET, N_CODES[10])
    spare = 1 - bench.tile.selector.sel
    restarts = len(bench.tile.loops[spare].restart_offsets)
    # two trials into the spare's band search
    await bench.run_until(lambda: len(bench.tile.loops[spare].restart_offsets) >= restarts + 2, 500)
    await reference_loss(bench, fit, 10, "reference lost mid-retune and returning")


# a fault on the selected loop

@cocotb.test()
async def fault_on_selected(dut):
    fit, source = corner_fit("tt")
    bench = TileBench(dut, fit, 41)
    if not await cold_start(bench):
        report("fault on the selected loop", False, "cold start did not settle")
        return
    await bench.step(50)
    faulty = bench.tile.selector.sel
    mark = bench.step_count
    bench.tile.loops[faulty].kick(0.3)
    await bench.step(8)
    await bench.run_until(bench.settled, CHANGE_STEPS)
    problems = check_locked(bench, 16, fit)
    steps = order([e for e in bench.events if e[0] >= mark], [("sel", 1 - faulty), ("disarm", faulty), ("arm", faulty)])
    if steps is None:
        problems.append("no switch, disarm and re-arm of the faulty loop")
    if bench.tile.selector.freeze:
        problems.append("the latch froze")
    report("fault on the selected loop", not problems, "; ".join(problems) or
           f"switch, disarm and re-arm at steps {[s - mark for s in steps]}")


@cocotb.test()
async def fault_on_spare(dut):
    fit, source = corner_fit("tt")
    bench = TileBench(dut, fit, 42)
    if not await cold_start(bench):
        report("fault on the spare", False, "cold start did not settle")
        return
    await bench.step(50)
    selected = bench.tile.selector.sel
    mark = bench.step_count
    bench.tile.loops[1 - selected].kick(-0.3)
    await bench.step(8)
    await bench.run_until(bench.settled, CHANGE_STEPS)
    problems = check_locked(bench, 16, fit)
    steps = order([e for e in bench.events if e[0] >= mark], [("disarm", 1 - selected), ("arm", 1 - selected)])
    if steps is None:
        problems.append("no disarm and re-arm of the spare")
    if bench.tile.selector.sel != selected or bench.tile.selector.freeze:
        problems.append("the selection moved or froze")
    report("fault on the spare", not problems, "; ".join(problems) or
           f"disarm and re-arm at steps {[s - mark for s in steps]}, output stayed on {'AB'[selected]}")


@cocotb.test()
async def reference_lost_in_cold_start(dut):
    """With no loop armed the selector never freezes, so the logic must see the loss on ref_div4."""
    fit, source = corner_fit("tt")
    bench = TileBench(dut, fit, 33)
    await bench.reset()
    await bench.run_until(lambda: len(bench.tile.loops[1].restart_offsets) >= 2, 500)
    bench.tile.stop_reference()
    mark, ticks = bench.step_count, bench.ticks
    for _ in range(100):
        if bench.status()["loss"]:
            break
        await bench.step()
    seen = bench.ticks - ticks
    await bench.step(60)
    # REF_TIMEOUT clocks, up to two more since ref_div4's last change, and the synchronisers
    problems = [] if seen <= 8 + 2 + 3 else [f"loss seen after {seen} logic clocks"]
    if any(k in ("arm", "disarm") for s, k, _ in bench.events if s >= mark):
        problems.append("arm moved while the reference was away")
    bench.tile.restore_reference()
    done = await bench.run_until(bench.settled, COLD_START_STEPS)
    problems += ([] if done else ["did not settle after the return"]) + check_locked(bench, 16, fit)
    report("reference lost during the cold start", not problems, "; ".join(problems) or
           f"loss seen on ref_div4 after {seen} logic clocks, settled {bench.step_count - mark} steps after the stop")


# reset in the middle of each sequence

async def reset_and_finish(bench, fit, n, name, selector_too=True):
    bench.violations.clear()
    await bench.reset(selector_too)
    # the target register returns to N = 16 at reset
    done = await bench.run_until(bench.settled, COLD_START_STEPS)
    problems = ([] if done else ["did not settle after the reset"]) + check_locked(bench, 16, fit)
    report(name, not problems, "; ".join(problems) or f"settled {bench.step_count} steps in")


@cocotb.test()
async def reset_mid_cold_start(dut):
    fit, source = corner_fit("tt")
    bench = TileBench(dut, fit, 51)
    await bench.reset()
    await bench.run_until(lambda: len(bench.tile.loops[1].restart_offsets) >= 3, 500)
    await reset_and_finish(bench, fit, 16, "reset during the cold start")


@cocotb.test()
async def reset_mid_change(dut):
    fit, source = corner_fit("tt")
    bench = TileBench(dut, fit, 52)
    await cold_start(bench)
    bench.write_register(TARGET, N_CODES[12])
    spare = 1 - bench.tile.selector.sel
    restarts = len(bench.tile.loops[spare].restart_offsets)
    # into the spare's acquisition
    await bench.run_until(lambda: len(bench.tile.loops[spare].restart_offsets) >= restarts + 5, 800)
    await bench.step(10)
    await reset_and_finish(bench, fit, 16, "reset of the logic alone during a frequency change", selector_too=False)


@cocotb.test()
async def reset_mid_return(dut):
    fit, source = corner_fit("tt")
    bench = TileBench(dut, fit, 53)
    await cold_start(bench)
    bench.tile.stop_reference()
    await bench.step(30)
    bench.tile.restore_reference()
    await bench.run_until(lambda: any(k == "arm" for s, k, _ in bench.events[-3:]), 800)
    await bench.step(20)
    await reset_and_finish(bench, fit, 16, "reset during the return of the reference")


@cocotb.test()
async def reset_mid_fault(dut):
    fit, source = corner_fit("tt")
    bench = TileBench(dut, fit, 54)
    await cold_start(bench)
    bench.tile.loops[bench.tile.selector.sel].kick(0.3)
    await bench.step(30)
    await reset_and_finish(bench, fit, 16, "reset while a faulty loop is retuned", selector_too=False)


# registers

@cocotb.test()
async def registers(dut):
    fit, source = corner_fit("tt")
    bench = TileBench(dut, fit, 61)
    await cold_start(bench)
    problems = []
    dut.reg_addr.value = BANDS
    await bench.step()
    if bench.out("reg_rdata") != bench.bands()[0] | bench.bands()[1] << 4:
        problems.append("band register")
    dut.reg_addr.value = ERROR
    await bench.step()
    if bench.out("reg_rdata") & 0x03:
        problems.append("calibration error set after a clean start")
    report("register read-back", not problems, "; ".join(problems))
