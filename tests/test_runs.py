import subprocess
import sys
import threading
import time

import numpy as np
import pytest

from isetwin import characterise as ch

BUSY = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass\n"


def busy(seconds):
    return [sys.executable, "-c", BUSY.format(seconds=seconds)]


def test_each_run_keeps_its_own_cpu(tmp_path):
    # a long and a short child end side by side; each reports its own time, not the other's
    long_run, short_run = ch.side_by_side(lambda: ch.run_process(busy(0.6), tmp_path, subprocess.DEVNULL),
                                          lambda: ch.run_process(busy(0.2), tmp_path, subprocess.DEVNULL))
    assert long_run[0] == 0 and short_run[0] == 0
    assert long_run[1] == pytest.approx(0.6, abs=0.15)
    assert short_run[1] == pytest.approx(0.2, abs=0.15)


def test_exit_code_and_time_out(tmp_path):
    code, _ = ch.run_process([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, subprocess.DEVNULL)
    assert code == 3
    with pytest.raises(subprocess.TimeoutExpired):
        ch.run_process([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, subprocess.DEVNULL,
                       timeout=0.3)


def test_results_in_order_whatever_ends_first():
    def after(seconds, value):
        time.sleep(seconds)
        return value

    assert ch.side_by_side(lambda: after(0.2, "a"), lambda: after(0.0, "b"), lambda: after(0.1, "c")) == ["a", "b", "c"]
    assert ch.side_by_side() == []


def test_first_failure_raised_after_every_call_ends():
    ended = []

    def fail(seconds, text):
        time.sleep(seconds)
        ended.append(text)
        raise RuntimeError(text)

    def finish():
        time.sleep(0.2)
        ended.append("ok")

    # the first failure in the order given, whichever failed first in time
    with pytest.raises(RuntimeError, match="early in order"):
        ch.side_by_side(lambda: fail(0.1, "early in order"), lambda: fail(0.0, "late in order"), finish)
    assert sorted(ended) == ["early in order", "late in order", "ok"]


def test_never_more_than_the_workers_at_once(tmp_path):
    running, most = [0], [0]
    guard = threading.Lock()

    def one():
        with ch.SLOTS:
            with guard:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with guard:
                running[0] -= 1

    ch.side_by_side(*[lambda: ch.side_by_side(one, one, one) for _ in range(3)])
    assert most[0] == ch.WORKERS


# ring runs split into parts

def ring_table(path, frequency, stop, swing=0.3):
    t = np.linspace(0, stop, 4001)
    wave = np.sin(2 * np.pi * frequency * t)
    columns = {"time": t, "v(r3p)": 0.5 + 0.5 * swing * wave, "v(r3n)": 0.5 - 0.5 * swing * wave,
               "v(r0p)": 0.5 + 0.5 * swing * wave, "v(r0n)": 0.5 - 0.5 * swing * wave}
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


class FakeSpice:
    """Writes each point's table as the deck names it, and fails the points listed."""

    def __init__(self, folder, failing=()):
        self.folder = folder
        self.failing = set(failing)
        self.decks = []
        self.bodies = {}
        self.guard = threading.Lock()

    def run(self, name, body):
        with self.guard:
            self.decks.append(name)
            self.bodies[name] = body
        lines = body.splitlines()
        for index, line in enumerate(lines):
            if line.startswith("wrdata"):
                table = line.split()[1]
                level = float(next(text for text in reversed(lines[:index]) if "alterparam level" in text).split()[-1])
                stop = float(next(text for text in reversed(lines[:index]) if text.startswith("tran")).split()[2])
                if table not in self.failing:
                    ring_table(self.folder / table, 2e9 * (1 + level), stop)
        return "run_done"

    def table(self, name, need=()):
        from isetwin import measure
        return measure.read_table(self.folder / name, need=need)


def points():
    return [ch.RingPoint(band, level, ch.stop_for(2e9)) for band in range(2) for level in (0.25, 0.3, 0.4, 0.5)]


def test_split_ring_runs_give_every_point_in_order(tmp_path):
    spice = FakeSpice(tmp_path)
    found = ch.run_ring(spice, "ring", points(), parts=3)
    assert sorted(spice.decks) == ["ring_part0", "ring_part1", "ring_part2"]
    assert [entry["f"] for entry in found] == pytest.approx([2e9 * (1 + p.vctrl) for p in points()], rel=1e-4)
    assert sorted(path.name for path in tmp_path.glob("ring_*.dat")) == sorted(f"ring_{k}.dat" for k in range(8))


def test_split_ring_point_that_fails_is_run_alone(tmp_path):
    spice = FakeSpice(tmp_path, failing={"ring_5.dat"})
    found = ch.run_ring(spice, "ring", points(), parts=3)
    assert "ring_alone_5_1_2p" in spice.decks
    assert found[5]["f"] == pytest.approx(2e9 * 1.3, rel=1e-4)


def test_ring_part_indices_name_the_tables():
    deck = ch.ring_control(points()[1::3], "ring", indices=[1, 4, 7])
    assert [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata")] == \
        ["ring_1.dat", "ring_4.dat", "ring_7.dat"]


def test_point_stopped_part_way_at_a_coarse_step_tries_its_own_start_at_step(tmp_path):
    class PartWay(FakeSpice):
        """The coarse deck stops part way at point 2: its table is there but short."""

        def run(self, name, body):
            super().run(name, body)
            if name == "grid_part2":
                ring_table(self.folder / "grid_2.dat", 2e9 * 1.4, 0.5e-9)

    spice = PartWay(tmp_path, failing={"grid_5.dat"})
    found = ch.run_ring(spice, "grid", points(), parts=3, timing=ch.GRID)
    # 2 stopped part way and reruns the grid's own start at 2 ps; 5 left no table and takes the next start
    own = ch.GRID.start
    assert f"grid_alone_2_{own}_2p" in spice.decks
    assert "grid_alone_5_0_3p" in spice.decks and f"grid_alone_5_{own}_2p" not in spice.decks
    assert (found[2]["step"], found[5]["step"], found[0]["step"]) == (2e-12, 3e-12, 3e-12)
    assert found[2]["f"] == pytest.approx(2e9 * 1.4, rel=1e-3)

    # the grid's decks carry its own start, the retry from the first start carries that one
    ic, options = ch.RING_STARTS[own]
    assert f"{ic}\n" in spice.bodies["grid_part0"] and f".options {options}\n" in spice.bodies["grid_part0"]
    assert f"{ch.RING_STARTS[0][0]}\n" in spice.bodies["grid_alone_5_0_3p"]


def test_default_runs_keep_the_first_start_and_its_retries(tmp_path):
    spice = FakeSpice(tmp_path, failing={"ring_5.dat"})
    ch.run_ring(spice, "ring", points(), parts=3)
    assert f"{ch.RING_STARTS[0][0]}\n" in spice.bodies["ring_part0"]
    assert ch.retries() == ((1, 2e-12), (2, 2e-12), (3, 2e-12), (3, 1e-12), (0, 1e-12))
    assert ch.retries(3e-12, 3) == ((0, 3e-12), (1, 3e-12), (2, 3e-12), (3, 1e-12), (0, 1e-12))


def test_lone_point_that_fails_is_run_again_unless_strict(tmp_path):
    spice = FakeSpice(tmp_path, failing={"single_0.dat"})
    with pytest.raises(RuntimeError):
        ch.run_ring(FailingRun(spice), "single", points()[:1])
    found = ch.run_ring(FailingRun(spice), "single", points()[:1], strict=False)
    assert found[0]["f"] == pytest.approx(2e9 * 1.25, rel=1e-4)


class FailingRun:
    """An ngspice run that stops with an error whenever its table is missing, as a failed point does."""

    def __init__(self, spice):
        self.spice = spice
        self.folder = spice.folder

    def run(self, name, body):
        self.spice.run(name, body)
        tables = [line.split()[1] for line in body.splitlines() if line.startswith("wrdata")]
        if not all((self.folder / table).is_file() for table in tables):
            raise RuntimeError(f"{name}.log: Error: Transient op failed, timestep too small")
        return "run_done"

    def table(self, name, need=()):
        return self.spice.table(name, need)
