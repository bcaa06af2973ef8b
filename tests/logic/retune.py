"""2.5 to 4.0 GHz change timed for isetwin.logicsim.retune_us."""

import json
import os

import cocotb

from isetwin import loopsim
from isetwin.logicsim import N_CODES, TARGET, TileBench

SETTLE_SHARE = 1e-3
TAIL_STEPS = 250


@cocotb.test()
async def retune(dut):
    answer = {"error": None}
    try:
        fit = loopsim.load_fit(os.environ["LOGIC_FIT"])
        bench = TileBench(dut, fit, seed=7)
        await bench.reset()
        bench.write_register(TARGET, N_CODES[10])
        if not await bench.run_until(lambda: bench.settled() and bench.nsel() == [0, 0], 6000):
            raise RuntimeError(f"no lock at 2.5 GHz: {bench.status()}")

        bench.write_register(TARGET, N_CODES[16])
        start = bench.step_count
        await bench.step()
        frequencies = []
        done = False
        for _ in range(6000):
            await bench.step()
            frequencies.append(bench.output_hz())
            if bench.settled() and bench.nsel() == [3, 3]:
                done = True
                break
        if not done:
            raise RuntimeError(f"the change to 4.0 GHz did not complete: {bench.status()}")
        for _ in range(TAIL_STEPS):
            await bench.step()
            frequencies.append(bench.output_hz())
        outside = [k for k, f in enumerate(frequencies) if abs(f / 4.0e9 - 1) > SETTLE_SHARE]
        if outside and outside[-1] == len(frequencies) - 1:
            raise RuntimeError("the output is not within 0.1 % of 4.0 GHz at the end of the run")
        last = outside[-1] + 1 if outside else 0
        # frequencies[0] is the step after the write's own step
        answer["retune_us"] = (last + 2) * fit["tref_s"] * 1e6
        answer["steps_to_both_armed"] = bench.step_count - start - TAIL_STEPS
        answer["violations"] = bench.violations
        if bench.violations:
            raise RuntimeError("; ".join(bench.violations))
    except Exception as error:
        answer["error"] = str(error)
    with open(os.environ["LOGIC_ANSWER"], "w") as out:
        json.dump(answer, out)
    assert answer["error"] is None, answer["error"]
