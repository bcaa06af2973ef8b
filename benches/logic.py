"""Logic bench: the cocotb cases around the loop model in Verilator, and the Icarus reset test."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from isetwin import logicsim

ROOT = Path(__file__).resolve().parents[1]
SEED = 1


def cocotb_cases(workdir):
    """Runs every case; returns the number of misses. Raises if a case could not run."""
    cases = workdir / "cases.jsonl"
    cases.unlink(missing_ok=True)
    results = logicsim.run(workdir, "ctrl_cases", {}, seed=SEED)

    # every cocotb test must have run to its end and reported at least one case
    tests = ElementTree.parse(results).getroot().iter("testcase")
    broken = [test.get("name") for test in tests if test.find("failure") is not None or test.find("error") is not None]
    if broken:
        raise RuntimeError(f"cocotb tests that did not run to their end: {broken}")
    if not cases.is_file():
        raise RuntimeError("the cocotb run reported no case")
    lines = [json.loads(line) for line in cases.read_text().splitlines() if line.strip()]
    if not lines:
        raise RuntimeError("the cocotb run reported no case")
    return sum(not line["pass"] for line in lines)


def reset_test(workdir):
    """Icarus reset test; returns the number of output bits that are X or Z after reset."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"missing tool: {tool}")
    image = workdir / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image),
                    str(ROOT / "rtl" / "isetwin_ctrl.sv"), str(ROOT / "tests" / "logic" / "reset_tb.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    (workdir / "reset_tb.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError("the reset test printed no unknown_outputs line")
    return int(found[0])


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    (workdir / "cocotb").mkdir(parents=True, exist_ok=True)
    (workdir / "reset").mkdir(parents=True, exist_ok=True)
    try:
        failures = cocotb_cases(workdir / "cocotb")
        unknown = reset_test(workdir / "reset")
    except (RuntimeError, OSError, subprocess.CalledProcessError, ElementTree.ParseError) as error:
        detail = getattr(error, "stderr", "") or ""
        print(f"logic bench could not run: {error} {detail}", file=sys.stderr)
        return 1

    cases = [json.loads(line) for line in (workdir / "cocotb" / "cases.jsonl").read_text().splitlines()]
    for case in cases:
        print(f"case {case['case']}: {'pass' if case['pass'] else 'miss'}")
    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime
    print(f"logic bench CPU time {seconds:.1f} s")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
