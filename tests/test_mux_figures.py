import re
from pathlib import Path

import numpy as np
import pytest

from benches import mux
import waves
from waves import write_table

DECK = Path(__file__).resolve().parents[1] / "benches" / "mux.sp"
VDD = 0.7
STEP = 1e-12
SAMPLE = 10e-12
TRIPS = 18
SLIP = 2.4e-12
WAIT = 150e-12
MOVE_AHEAD = 5e-12


def small_deck():
    """The bench deck with 18 round trips and B slipping 2.4 ps a period, so 14.6 ps a trip.
    Every fourth trip is muted and the live ones must still leave no gap over T/8."""
    text = DECK.read_text()
    text = re.sub(r"trips=\d+", f"trips={TRIPS}", text)
    return re.sub(r"tslip=\S+", "tslip=2.4p", text)


TIMING = mux.deck_timing(small_deck())
PERIOD = TIMING["tclk"]


def clock(t, period, delay=0.0):
    return ((t - delay) % period) < period / 2


class Selector:
    """Handovers by the rule: at the new clock's first edge after the request, sample the old
    clock SAMPLE later and keep the output's level."""

    def __init__(self, t):
        self.t = t
        self.clocks = {"a": clock(t, PERIOD), "b": clock(t, PERIOD + SLIP)}
        self.sel = np.zeros(t.size, dtype=bool)
        self.pol = np.zeros(t.size, dtype=bool)
        self.out = self.clocks["a"].copy()
        self.mutes = {"a": np.zeros(t.size, dtype=bool), "b": np.zeros(t.size, dtype=bool)}

    def request(self, time, target, muted=False):
        t = self.t
        new, old = ("b", "a") if target else ("a", "b")
        current = self.sel[np.searchsorted(t, time)]
        if current == target:
            return
        level = self.clocks[new]
        after = np.flatnonzero((t >= time)[1:] & (level[1:] != level[:-1]))[0] + 1
        at = np.searchsorted(t, t[after] + SAMPLE)
        pol_old = self.pol[at]
        pol_new = level[at] ^ self.clocks[old][at] ^ pol_old
        # sel moves a little ahead of the output, as through the mux and the buffer
        ahead = int(round(MOVE_AHEAD / STEP))
        self.sel[at - ahead:] = target
        self.pol[at - ahead:] = pol_new
        if muted:
            start = np.searchsorted(t, time)
            self.mutes[old][start:at] = True
            self.out[start:at] = self.out[start]
        self.out[at:] = level[at:] ^ pol_new


def synthetic(pol_stuck=False, moved_under_freeze=False, sel_stuck=False, mute_lost=False):
    """Every fourth trip, the second fault and the thaw hold the output from the request on."""
    timing = TIMING
    t = np.arange(0, timing["tstop"] + STEP / 2, STEP)
    selector = Selector(t)
    for trip in range(TRIPS):
        start = timing["tfirst"] + trip * timing["ttrip"]
        muted = trip % 4 == 3
        selector.request(start + WAIT, True, muted)
        selector.request(start + timing["ttrip"] / 2 + WAIT, False, muted and not mute_lost)
    selector.request(timing["tsecond"] + WAIT, True, True)
    if moved_under_freeze:
        selector.request(timing["tdisarm"] + WAIT, False)
    selector.request(timing["tthaw"] + WAIT, False, True)

    second = t > timing["tsecond"] + 1.1e-9
    columns = {
        "time": t,
        "v(clk_out)": selector.out,
        "v(clk_a)": selector.clocks["a"],
        "v(clk_b)": selector.clocks["b"],
        "v(sel)": np.zeros(t.size, dtype=bool) if sel_stuck else selector.sel,
        "v(pol)": np.zeros(t.size, dtype=bool) if pol_stuck else selector.pol,
        "v(hold_a)": second & (t < timing["trelease"] + 50e-12),
        "v(hold_b)": second,
        "v(freeze)": second & (t < timing["tthaw"] + 50e-12),
        "v(clk_ctrl)": clock(t, timing["tdiv"], 0.3e-9),
        "v(mute_a)": selector.mutes["a"],
        "v(mute_b)": selector.mutes["b"],
    }
    return {name: VDD * np.asarray(column, dtype=float) if name != "time" else column
            for name, column in columns.items()}


def output_edges(table):
    out = table["v(clk_out)"] > VDD / 2
    index = np.flatnonzero(out[1:] != out[:-1])
    return table["time"][index] + STEP / 2


def write_run(folder, table):
    (folder / "run.sp").write_text(small_deck())
    write_table(folder / "mux.txt", table)


def figures_of(folder, table, monkeypatch, capsys):
    write_run(folder, table)
    return waves.run_main(mux.main, folder, monkeypatch, capsys)


@pytest.fixture(scope="module")
def nominal():
    return synthetic()


# known answers

def test_deck_timing_reads_expressions():
    assert TIMING["tsecond"] == pytest.approx(1.5e-9 + TRIPS * 1525e-12 + 1e-9)
    assert TIMING["tstop"] == pytest.approx(TIMING["tsecond"] + 7e-9)
    assert TIMING["tslip"] == pytest.approx(2.4e-12)


def held_spans(table):
    """Half-periods that hold across a muted handover, by the columns of the table."""
    edges = output_edges(table)
    t = table["time"]
    held = (table["v(mute_a)"] > 0) | (table["v(mute_b)"] > 0)
    starts = np.flatnonzero(held[1:] & ~held[:-1]) + 1
    return np.array([np.searchsorted(edges, t[start]) - 1 for start in starts])


def test_nominal_figures(tmp_path, monkeypatch, capsys, nominal):
    edges = output_edges(nominal)
    spans = np.diff(edges)
    held = held_spans(nominal)
    keep = np.ones(spans.size, dtype=bool)
    keep[held] = False
    judged = spans[keep & (edges[:-1] >= TIMING["tfirst"] - mux.SETTLE)]
    figures = figures_of(tmp_path, nominal, monkeypatch, capsys)
    assert figures["half_min_pct"] == pytest.approx(100 * judged.min() / PERIOD, abs=0.1)
    assert figures["half_max_pct"] == pytest.approx(100 * judged.max() / PERIOD, abs=0.1)
    assert figures["held_max_pct"] == pytest.approx(100 * spans[held].max() / PERIOD, abs=0.1)
    # the rule keeps every half-period across a handover between T/2 and T, less the sample delay
    assert 100 * (PERIOD / 2 - SAMPLE) / PERIOD - 0.5 < figures["half_min_pct"] < 50
    assert 50 < figures["half_max_pct"] < 100 * (PERIOD + SLIP - SAMPLE) / PERIOD + 0.5
    assert figures["handovers"] == 2 * TRIPS
    assert figures["div_half_min_pct"] == pytest.approx(50, abs=0.1)


def test_held_half_period_left_out(tmp_path, monkeypatch, capsys, nominal):
    # the output held through a muted handover for about three periods
    table = {name: column.copy() for name, column in nominal.items()}
    t = table["time"]
    start = np.flatnonzero(table["v(mute_a)"] > 0)[0]
    move = np.flatnonzero((t > t[start]) & (table["v(sel)"] > 0))[0]
    end = np.searchsorted(t, t[move] + 600e-12)
    table["v(clk_out)"][start:end] = table["v(clk_out)"][start]
    figures = figures_of(tmp_path, table, monkeypatch, capsys)
    assert figures["held_max_pct"] > 240
    assert figures["half_max_pct"] < 100


def rises_after(table, when):
    edges = output_edges(table)
    high = table["v(clk_out)"][np.searchsorted(table["time"], edges + STEP)] > 0
    return edges[(edges > when) & high], edges[(edges > when) & ~high]


@pytest.mark.parametrize("widths", [(60e-12, 80e-12), (80e-12, 60e-12)])
def test_shortest_half_period_either_order(tmp_path, monkeypatch, capsys, nominal, widths):
    table = {name: column.copy() for name, column in nominal.items()}
    t = table["time"]
    for when, width in zip((5e-9, 9.5e-9), widths):
        rises, falls = rises_after(table, when)
        fall = falls[falls > rises[0]][0]
        table["v(clk_out)"][(t > rises[0] + width) & (t < fall + STEP)] = 0
    figures = figures_of(tmp_path, table, monkeypatch, capsys)
    assert figures["half_min_pct"] == pytest.approx(24, abs=0.1)


@pytest.mark.parametrize("times", [(5e-9, 9.5e-9), (9.5e-9, 5e-9)])
def test_longest_half_period_either_order(tmp_path, monkeypatch, capsys, nominal, times):
    # high held through two low halves at one time and through one at the other
    table = {name: column.copy() for name, column in nominal.items()}
    t = table["time"]
    for when, count in zip(times, (2, 1)):
        rises, falls = rises_after(table, when)
        fall = falls[0]
        last = rises[rises > fall][count - 1]
        table["v(clk_out)"][(t > fall - STEP) & (t < last + STEP)] = VDD
    spans = np.diff(output_edges(table))
    figures = figures_of(tmp_path, table, monkeypatch, capsys)
    assert figures["half_max_pct"] == pytest.approx(100 * spans.max() / PERIOD, abs=0.1)
    assert figures["half_max_pct"] > 240


# broken runs and failed cases

def test_muted_trip_without_mute_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit, match="every trip with clock flags muted"):
        figures_of(tmp_path, synthetic(mute_lost=True), monkeypatch, capsys)


def test_no_handover_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError, match="0 handovers"):
        figures_of(tmp_path, synthetic(sel_stuck=True), monkeypatch, capsys)


def test_run_cut_short_fails(tmp_path, monkeypatch, capsys, nominal):
    keep = nominal["time"] < TIMING["tstop"] - 1e-9
    table = {name: column[keep] for name, column in nominal.items()}
    with pytest.raises(ValueError, match="run stops"):
        figures_of(tmp_path, table, monkeypatch, capsys)


def test_return_from_complement_missing_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError, match="from pol = 1"):
        figures_of(tmp_path, synthetic(pol_stuck=True), monkeypatch, capsys)


def test_unswept_phase_fails(tmp_path, monkeypatch, capsys, nominal):
    write_run(tmp_path, nominal)
    deck = tmp_path / "run.sp"
    deck.write_text(re.sub(r"tslip=\S+", "tslip=1p", deck.read_text()))
    timing = mux.deck_timing(deck.read_text())
    table = {name: column.copy() for name, column in nominal.items()}
    table["v(clk_b)"] = VDD * clock(table["time"], timing["tclk"] + timing["tslip"])
    with pytest.raises(ValueError, match="unswept"):
        mux.measure(table, timing)


def test_selection_moved_under_freeze_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit, match="sel still on B until the thaw"):
        figures_of(tmp_path, synthetic(moved_under_freeze=True), monkeypatch, capsys)


def test_garbled_table_fails(tmp_path, monkeypatch, capsys, nominal):
    write_run(tmp_path, nominal)
    path = tmp_path / "mux.txt"
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[1] = "1.2.3"
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        waves.run_main(mux.main, tmp_path, monkeypatch, capsys)


def test_missing_column_fails(tmp_path, monkeypatch, capsys, nominal):
    table = {name: column for name, column in nominal.items() if name != "v(freeze)"}
    with pytest.raises(ValueError, match="missing columns"):
        figures_of(tmp_path, table, monkeypatch, capsys)


def test_output_dead_at_the_end_fails(tmp_path, monkeypatch, capsys, nominal):
    # clk_out held low for the last 6.5 ns, through the release, with every freeze case still met
    table = {name: column.copy() for name, column in nominal.items()}
    table["v(clk_out)"][table["time"] > TIMING["tstop"] - 6.5e-9] = 0
    with pytest.raises(ValueError, match="output stopped"):
        figures_of(tmp_path, table, monkeypatch, capsys)


def test_one_missing_last_edge_fails(tmp_path, monkeypatch, capsys, nominal):
    # the last edge falls 74.5 ps before the stop, the one ahead of it 199.5 ps
    table = {name: column.copy() for name, column in nominal.items()}
    last = output_edges(table)[-1]
    assert TIMING["tstop"] - last < PERIOD / 2
    table["v(clk_out)"][table["time"] > last - STEP] = table["v(clk_out)"][np.searchsorted(table["time"], last - STEP)]
    with pytest.raises(ValueError, match="199.5 ps before the stop"):
        figures_of(tmp_path, table, monkeypatch, capsys)


@pytest.mark.parametrize("ratio", [0.983, 1.017])
def test_off_frequency_output_fails(tmp_path, monkeypatch, capsys, nominal, ratio):
    table = {name: column.copy() for name, column in nominal.items()}
    t = table["time"]
    early = t < TIMING["tfirst"]
    table["v(clk_out)"][early] = VDD * clock(t[early], ratio * PERIOD)
    with pytest.raises(ValueError, match="output before the first fault"):
        figures_of(tmp_path, table, monkeypatch, capsys)


def test_output_against_the_decks_own_divided_period(tmp_path, monkeypatch, capsys, nominal):
    # the synthetic clocks' edges sit on the 1 ps grid, which leaves 0.13 % over three periods
    figures = figures_of(tmp_path, nominal, monkeypatch, capsys)
    assert figures["period_error_pct"] == pytest.approx(0, abs=0.15)
    write_run(tmp_path, nominal)
    deck = tmp_path / "run.sp"
    deck.write_text(deck.read_text().replace("tdiv=4n", "tdiv=4.1n"))
    with pytest.raises(ValueError, match=r"off 256.25 ps"):
        waves.run_main(mux.main, tmp_path, monkeypatch, capsys)


def test_deck_without_timing_fails():
    with pytest.raises(ValueError, match="not found"):
        mux.deck_timing(small_deck().replace("tdiv=", "tdivided="))
