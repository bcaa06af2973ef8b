import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import mux
import waves
from waves import wave, write_table

DECK = Path(__file__).resolve().parents[1] / "benches" / "mux.sp"
VDD = 0.7
STEP = 100e-12
RAMP = 20e-12
PERIOD = mux.PERIOD
START = 20e-12
DELAY = 40e-12
DIVIDED_EDGES = (0.32e-9, 2.32e-9, 4.32e-9, 6.32e-9, 8.32e-9, 10.32e-9)


def deck_layout():
    text = DECK.read_text()
    wrdata = next(line.split() for line in text.splitlines() if line.strip().startswith("wrdata"))
    phases = re.search(r"compose phases values (.*)", text).group(1).split()
    scale = {"p": 1e-12, "n": 1e-9}
    values = [float(phase.rstrip("pn")) * scale.get(phase[-1], 1.0) for phase in phases]
    return ["time"] + wrdata[2:], values


COLUMNS, PHASES = deck_layout()


def clock(first_rise, stop):
    rises = np.arange(first_rise, stop - PERIOD, PERIOD)
    return np.ravel(np.column_stack([rises, rises + PERIOD / 2]))


def switched_output(phase, stop, hold=0, wait=PERIOD / 2, inverted=False, runt=None):
    """Edges of clk_out, on A up to its first fall after the fault, then on B.

    The output stays on A for hold more periods and then stays low for at least wait. runt
    cuts the second high half on B short, to that width.
    """
    on_a = clock(START, stop) + DELAY
    on_b = clock(START + phase + (PERIOD / 2 if inverted else 0), stop) + DELAY
    last = np.flatnonzero(on_a[1::2] > mux.FAULT)[0] * 2 + 1 + 2 * hold
    resume = np.flatnonzero(on_b[0::2] > on_a[last] + wait - 1e-15)[0] * 2
    edges = np.concatenate([on_a[:last + 1], on_b[resume:]])
    if runt is not None:
        second = last + 3
        edges[second + 1] = edges[second] + runt
    return edges


def mux_table(phase, stop=5e-9, divided=DIVIDED_EDGES, sel_end=VDD, hold_end=0.0,
              pol_after=False, output=None, **options):
    output = switched_output(phase, stop, inverted=pol_after, **options) if output is None else output
    divided = [edge for edge in divided if edge < stop]
    clocks = {
        "v(clk_a)": clock(START, stop),
        "v(clkb_a)": clock(START + PERIOD / 2, stop),
        "v(clk_b)": clock(START + phase, stop),
        "v(clkb_b)": clock(START + phase + PERIOD / 2, stop),
        "v(clk_out)": output,
    }
    traces = list(clocks.values()) + [np.array(divided)]
    corners = np.concatenate([edges + offset for edges in traces for offset in (-RAMP / 2, RAMP / 2)])
    t = np.union1d(np.arange(0, stop, STEP), corners[corners < stop])
    t = np.append(t, stop)

    switch = np.where(t > 1.3e-9, VDD, 0.0)
    columns = {name: wave(t, edges) for name, edges in clocks.items()}
    columns.update({
        "time": t,
        "v(clk_ctrl)": wave(t, divided, start_high=True),
        "v(sel)": np.where(t > t[-3], sel_end, switch),
        "v(pol)": switch if pol_after else np.zeros_like(t),
        "v(hold_a)": np.where(t > t[-3], hold_end, 0.0),
        "v(hold_b)": np.zeros_like(t),
    })
    return {name: columns.get(name, np.zeros_like(t)) for name in COLUMNS}


def write_runs(folder, special=None, second=None):
    special = special or {}
    shutil.copy(DECK, folder / "run.sp")
    for index, phase in enumerate(PHASES):
        write_table(folder / f"mux_{index}.txt", mux_table(phase, **special.get(index, {})))
    write_table(folder / "mux_second.txt", mux_table(62.5e-12, stop=12e-9, **(second or {})))


def run_main(folder, monkeypatch, capsys):
    return waves.run_main(mux.main, folder, monkeypatch, capsys)


# one phase

@pytest.mark.parametrize("phase", [62.5e-12, 226e-12])
def test_switch_onto_b(phase):
    # A falls at 1435 ps after the fault, B rises at 1560 ps + phase, output 40 ps late throughout
    shortest, longest, periods, divided = mux.through_switch(mux_table(phase))
    assert shortest == pytest.approx(PERIOD / 2, abs=0.01e-12)
    assert longest == pytest.approx(PERIOD / 2 + phase, abs=0.01e-12)
    assert periods == pytest.approx((360e-12 + phase) / PERIOD, abs=1e-4)
    assert divided == pytest.approx(2e-9, abs=0.01e-12)


def test_switch_onto_complement_of_b():
    # pol rises with the switch, so the output follows clkb_b, whose rise is at 1747.5 ps
    periods = mux.through_switch(mux_table(62.5e-12, pol_after=True))[2]
    assert periods == pytest.approx(547.5e-12 / PERIOD, abs=1e-4)


def test_output_left_on_a_fails():
    output = clock(START, 5e-9) + DELAY
    with pytest.raises(ValueError, match="never settles"):
        mux.through_switch(mux_table(62.5e-12, output=output))


def test_output_stopped_at_fault_fails():
    output = clock(START, 5e-9) + DELAY
    with pytest.raises(ValueError, match="no output edge"):
        mux.through_switch(mux_table(62.5e-12, output=output[output < 1.1e-9]))


# whole sweep

def test_sweep_figures(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    figures = run_main(tmp_path, monkeypatch, capsys)
    slowest = max(PHASES)
    assert figures["half_min_pct"] == pytest.approx(50, abs=0.05)
    assert figures["half_max_pct"] == pytest.approx(100 * (PERIOD / 2 + slowest) / PERIOD, abs=0.05)
    assert figures["switch_periods"] == pytest.approx((360e-12 + slowest) / PERIOD, abs=0.005)
    assert figures["div_half_min_pct"] == pytest.approx(50, abs=0.05)
    assert figures["second_fault_sel"] == pytest.approx(1, abs=0.005)
    assert figures["second_fault_hold"] == pytest.approx(0, abs=0.005)


@pytest.mark.parametrize("widths", [(60e-12, 80e-12), (80e-12, 60e-12)])
def test_shortest_half_period_either_order(tmp_path, monkeypatch, capsys, widths):
    first, last = widths
    write_runs(tmp_path, {0: {"runt": first}, len(PHASES) - 1: {"runt": last}})
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["half_min_pct"] == pytest.approx(24, abs=0.05)


def test_longest_half_period_in_first_phase(tmp_path, monkeypatch, capsys):
    # output low from 1435 ps to B's rise at 1810 ps, longer than the last phase's 351 ps
    write_runs(tmp_path, {0: {"wait": 1.5 * PERIOD}})
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["half_max_pct"] == pytest.approx(150, abs=0.05)


@pytest.mark.parametrize("holds, slowest", [((2, 1), 922.5e-12), ((1, 2), 1047.5e-12)])
def test_slowest_switch_either_order(tmp_path, monkeypatch, capsys, holds, slowest):
    # phases 2 and 7 (62.5 ps and 187.5 ps) stay on A one or two periods longer
    assert PHASES[2] == pytest.approx(62.5e-12) and PHASES[7] == pytest.approx(187.5e-12)
    write_runs(tmp_path, {2: {"hold": holds[0]}, 7: {"hold": holds[1]}})
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["switch_periods"] == pytest.approx(slowest / PERIOD, abs=0.005)


@pytest.mark.parametrize("in_phase, in_second", [(1.0e-9, 1.5e-9), (1.5e-9, 1.0e-9)])
def test_shortest_divided_half_either_order(tmp_path, monkeypatch, capsys, in_phase, in_second):
    phase_edges = (0.32e-9, 2.32e-9, 2.32e-9 + in_phase)
    second_edges = (0.32e-9, 2.32e-9, 2.32e-9 + in_second, 6.32e-9, 8.32e-9, 10.32e-9)
    write_runs(tmp_path, {0: {"divided": phase_edges}}, {"divided": second_edges})
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["div_half_min_pct"] == pytest.approx(25, abs=0.05)


def test_second_fault_levels(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, second={"sel_end": 0.0, "hold_end": VDD})
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["second_fault_sel"] == pytest.approx(0, abs=0.005)
    assert figures["second_fault_hold"] == pytest.approx(1, abs=0.005)


def test_selector_that_never_switched_reads_low(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    table = mux_table(62.5e-12, stop=12e-9)
    table["v(sel)"] = np.full_like(table["time"], 1e-4)
    write_table(tmp_path / "mux_second.txt", table)
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["second_fault_sel"] == pytest.approx(0, abs=0.005)


# broken sweeps

@pytest.fixture
def good_sweep(tmp_path):
    write_runs(tmp_path)
    return tmp_path


def test_missing_phase_fails(good_sweep, monkeypatch, capsys):
    (good_sweep / "mux_4.txt").unlink()
    with pytest.raises(ValueError, match="no such file"):
        run_main(good_sweep, monkeypatch, capsys)


def test_missing_second_run_fails(good_sweep, monkeypatch, capsys):
    (good_sweep / "mux_second.txt").unlink()
    with pytest.raises(ValueError, match="no such file"):
        run_main(good_sweep, monkeypatch, capsys)


def test_deck_without_phase_list_fails(good_sweep, monkeypatch, capsys):
    deck = good_sweep / "run.sp"
    deck.write_text(deck.read_text().replace("compose phases", "compose offsets"))
    with pytest.raises(ValueError, match="phase list"):
        run_main(good_sweep, monkeypatch, capsys)


def test_garbled_phase_fails(good_sweep, monkeypatch, capsys):
    path = good_sweep / "mux_7.txt"
    lines = path.read_text().splitlines()
    fields = lines[60].split()
    fields[1] = "1.2.3"
    lines[60] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        run_main(good_sweep, monkeypatch, capsys)
