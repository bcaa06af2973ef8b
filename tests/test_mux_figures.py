import functools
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


# close-ups by the same rule, with the selector's internal nodes
CLOSE_STEP = 1e-12
CLOSE_SAMPLE = 10.25e-12
SEL_LATE = 100e-12
FLIP_AFTER = 4e-12
UPDATE = 30e-12
COPY = 130e-12


def closeup_timing(start_pol):
    text = mux.set_params(DECK.read_text(), {**mux.closeup_params(start_pol), "tclk": f"{PERIOD:g}"})
    return text, mux.deck_timing(text)


def late(t, signal, delay):
    return np.interp(t - delay, t, signal.astype(float)) > 0.5


def pulses(t, clock, start, end):
    edges = t[1:][clock[1:] != clock[:-1]]
    high = np.zeros(t.size, dtype=bool)
    for edge in edges:
        high |= (t >= edge + start) & (t < edge + end)
    return high


def closeup_table(centre, start_pol, sample=CLOSE_SAMPLE, stretch=0.0, drop_pol=False, complement_late=0.0):
    """A close-up run by the rule: the old clock is sampled `sample` after the new clock's edge, the
    output switches there, and sel and pol follow SEL_LATE later. stretch widens every high phase
    of the tile clock. The sample falls between time points, so it never ties with an edge."""
    _, timing = closeup_timing(start_pol)
    t = np.arange(0, timing["tstop"] + CLOSE_STEP / 2, CLOSE_STEP)
    points = mux.closeup_offsets(PERIOD, timing, centre, start_pol)
    offset = np.interp(t, [time for time, _ in points], [value for _, value in points])
    clocks = {"a": clock(t, PERIOD), "b": ((t - offset) % PERIOD) < PERIOD / 2}
    sel = np.zeros(t.size, dtype=bool)
    pol = np.zeros(t.size, dtype=bool)
    out = clocks["a"].copy()
    requests = [(timing["tfirst"] + trip * timing["ttrip"], target) for trip in range(int(timing["trips"]))
                for target in (True, False)]
    if start_pol:
        requests = [(timing["tprep"], True), (timing["tprep"], False)] + requests
    for start, target in requests:
        time = start + WAIT + (0 if target else timing["ttrip"] / 2)
        new, old = ("b", "a") if target else ("a", "b")
        level = clocks[new]
        after = np.flatnonzero((t >= time)[1:] & (level[1:] != level[:-1]))[0] + 1
        sampled = t[after] - CLOSE_STEP / 2 + sample
        at = np.searchsorted(t, sampled)
        pol_new = level[at] ^ (np.interp(sampled, t, clocks[old].astype(float)) > 0.5) ^ pol[at]
        if drop_pol:
            pol_new = False
        moved = np.searchsorted(t, t[at] + SEL_LATE)
        sel[moved:] = target
        pol[moved:] = pol_new
        out[at:] = level[at:] ^ pol_new
    if complement_late:
        out = np.where(pol, late(t, out, complement_late), out)
    if stretch > 0:
        out = out | late(t, out, -stretch / 2) | late(t, out, stretch / 2)
    elif stretch < 0:
        out = out & late(t, out, stretch / 2) & late(t, out, -stretch / 2)
    columns = {"time": t, "v(clk_out)": out, "v(clk_a)": clocks["a"], "v(clk_b)": clocks["b"], "v(sel)": sel,
               "v(pol)": pol, "v(tile)": out}
    for loop in ("a", "b"):
        columns[f"v(xmux.{loop}_d)"] = late(t, clocks[loop], COPY)
        columns[f"v(xsel.f_{loop})"] = late(t, clocks[loop], FLIP_AFTER)
        columns[f"v(xsel.xside{loop}.p1)"] = pulses(t, clocks[loop], 2e-12, sample + FLIP_AFTER)
        columns[f"v(xsel.xside{loop}.p2)"] = pulses(t, clocks[loop], sample + FLIP_AFTER, UPDATE + sample)
    return {name: VDD * np.asarray(column, dtype=float) if name != "time" else column
            for name, column in columns.items()}


# input paths: each copy in clkmux takes PATH_COPY and the rest of the path PATH_REST, so every
# input's clock-to-clk_out delay is PATH_COPY + PATH_REST unless a test moves it
PATH_COPY = 180e-12
PATH_REST = 55e-12
PATH_PERIOD = 250e-12


def paths_table(later=None, stretch=0.0, skew=0.0, drop=None):
    """The paths deck by the rule. later adds to one input's copy, stretch widens the tile clock's
    high phase on every input, and skew moves both complement clocks against their true clocks."""
    later = later or {}
    states = mux.path_states()
    t = waves.timebase(states[-1][1])
    clocks = {"clk_a": waves.square(t, PATH_PERIOD), "clk_b": waves.square(t, PATH_PERIOD, PATH_PERIOD / 4)}
    clocks["clkb_a"] = waves.square(t, PATH_PERIOD, PATH_PERIOD / 2 + skew)
    clocks["clkb_b"] = waves.square(t, PATH_PERIOD, 3 * PATH_PERIOD / 4 + skew)
    columns = {"time": t, "v(clk_out)": np.zeros(t.size), **{f"v({name})": value for name, value in clocks.items()},
               "v(sel)": np.zeros(t.size), "v(pol)": np.zeros(t.size)}
    for (sel, pol), (_, node, clock, _) in mux.PATH_INPUTS.items():
        copy = late(t, clocks[clock] > VDD / 2, PATH_COPY + later.get(node, 0.0))
        columns[f"v(xmux.{node})"] = VDD * copy.astype(float)
        for start, end, held_sel, held_pol in states:
            if (held_sel, held_pol) == (sel, pol):
                shown = (t >= start + 25e-12) & (t < end + 25e-12)
                out = late(t, copy, PATH_REST) | (stretch > 0) & late(t, copy, PATH_REST + stretch)
                if stretch < 0:
                    out = late(t, copy, PATH_REST) & late(t, copy, PATH_REST - stretch)
                columns["v(clk_out)"] = np.where(shown, VDD * out, columns["v(clk_out)"])
                inside = (t >= start + 20e-12) & (t < end + 20e-12)
                columns["v(sel)"] = np.where(inside, VDD * sel, columns["v(sel)"])
                columns["v(pol)"] = np.where(inside, VDD * pol, columns["v(pol)"])
    if drop:
        del columns[drop]
    return columns


@functools.lru_cache(maxsize=None)
def nominal_closeups():
    return {mux.closeup_name(coincidence, start_pol): closeup_table(centre, start_pol)
            for coincidence, centre, start_pol in mux.CLOSEUPS}


def write_run(folder, table, close=None, paths=None):
    (folder / "sweep.sp").write_text(small_deck())
    write_table(folder / "sweep.txt", table)
    write_table(folder / "paths.txt", paths if paths is not None else nominal_paths())
    for coincidence, _, start_pol in mux.CLOSEUPS:
        name = mux.closeup_name(coincidence, start_pol)
        (folder / f"{name}.sp").write_text(closeup_timing(start_pol)[0])
        if close is not None and name in close:
            write_table(folder / f"{name}.txt", close[name])


def figures_of(folder, table, monkeypatch, capsys, close=None, paths=None):
    write_run(folder, table, close if close is not None else nominal_closeups(), paths)
    return waves.run_main(mux.main, folder, monkeypatch, capsys)


@functools.lru_cache(maxsize=None)
def nominal_paths():
    return paths_table()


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
    assert figures["sweep_half_min_pct"] == pytest.approx(100 * judged.min() / PERIOD, abs=0.1)
    assert figures["sweep_half_max_pct"] == pytest.approx(100 * judged.max() / PERIOD, abs=0.1)
    assert figures["held_max_pct"] == pytest.approx(100 * spans[held].max() / PERIOD, abs=0.1)
    # the rule keeps every half-period across a handover between T/2 and T, less the sample delay
    assert 100 * (PERIOD / 2 - SAMPLE) / PERIOD - 0.5 < figures["sweep_half_min_pct"] < 50
    assert 50 < figures["sweep_half_max_pct"] < 100 * (PERIOD + SLIP - SAMPLE) / PERIOD + 0.5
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
    write_run(tmp_path, nominal, nominal_closeups())
    deck = tmp_path / "sweep.sp"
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
    write_run(tmp_path, nominal, nominal_closeups())
    path = tmp_path / "sweep.txt"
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
    deck = tmp_path / "sweep.sp"
    deck.write_text(deck.read_text().replace("tdiv=4n", "tdiv=4.1n"))
    with pytest.raises(ValueError, match=r"off 256.25 ps"):
        waves.run_main(mux.main, tmp_path, monkeypatch, capsys)


def test_deck_without_timing_fails():
    with pytest.raises(ValueError, match="not found"):
        mux.deck_timing(small_deck().replace("tdiv=", "tdivided="))


# close-ups

def closeup_figures(tmp_path, monkeypatch, capsys, nominal, **changes):
    close = dict(nominal_closeups())
    for name, table in changes.items():
        close[name] = table
    return figures_of(tmp_path, nominal, monkeypatch, capsys, close)


def test_closeup_known_answers(tmp_path, monkeypatch, capsys, nominal):
    figures = closeup_figures(tmp_path, monkeypatch, capsys, nominal)
    assert figures["sample_lag_min_ps"] == pytest.approx(1e12 * SAMPLE, abs=1.1)
    assert figures["sample_lag_max_ps"] == pytest.approx(1e12 * SAMPLE, abs=1.1)
    assert figures["copy_delay_ps"] == pytest.approx(1e12 * COPY, abs=0.6)
    assert figures["clock_to_sel_min_ps"] == pytest.approx(1e12 * (SAMPLE + SEL_LATE), abs=5)
    assert figures["clock_to_sel_max_ps"] == pytest.approx(1e12 * (SAMPLE + SEL_LATE), abs=5)
    assert figures["tile_excess_min_ps"] == pytest.approx(0, abs=1.1)
    assert figures["tile_excess_max_ps"] == pytest.approx(0, abs=1.1)
    assert figures["close_handovers"] == 4 * 2 * 31
    assert figures["close_step_max_ps"] <= 2.0

    # An old edge a little later than the sample holds the output for T less its lag, and one a
    # little earlier leaves T/2 less its lag.
    assert figures["close_half_max_pct"] == pytest.approx(100 * (PERIOD - SAMPLE) / PERIOD, abs=0.5)
    assert figures["close_half_min_pct"] == pytest.approx(100 * (PERIOD / 2 - SAMPLE) / PERIOD, abs=0.5)
    assert figures["half_min_pct"] == min(figures["close_half_min_pct"], figures["sweep_half_min_pct"])
    assert figures["half_max_pct"] == max(figures["close_half_max_pct"], figures["sweep_half_max_pct"])


def test_input_path_spread(tmp_path, monkeypatch, capsys, nominal):
    name = mux.closeup_name("opposed", 1)
    figures = closeup_figures(tmp_path, monkeypatch, capsys, nominal)
    assert figures["input_path_spread_ps"] == pytest.approx(0, abs=1.1)
    table = closeup_table(0.5, 1, complement_late=12e-12)
    figures = closeup_figures(tmp_path, monkeypatch, capsys, nominal, **{name: table})
    assert figures["input_path_spread_ps"] == pytest.approx(12, abs=1.1)


@pytest.mark.parametrize("stretch", [4e-12, -4e-12])
def test_tile_high_time_excess(tmp_path, monkeypatch, capsys, nominal, stretch):
    name = mux.closeup_name("aligned", 0)
    figures = closeup_figures(tmp_path, monkeypatch, capsys, nominal, **{name: closeup_table(0.0, 0, stretch=stretch)})
    worst = figures["tile_excess_max_ps"] if stretch > 0 else figures["tile_excess_min_ps"]
    assert worst == pytest.approx(1e12 * stretch, abs=1.1)


@pytest.mark.parametrize("samples", [(14e-12, 4e-12), (4e-12, 14e-12)])
def test_closeup_worst_taken_over_runs(tmp_path, monkeypatch, capsys, nominal, samples):
    # a later sample near one coincidence and an earlier one near the other, in either order
    changes = {mux.closeup_name(coincidence, pol): closeup_table(centre, pol, sample=sample + 0.25e-12)
               for (coincidence, centre), sample in zip((("aligned", 0.0), ("opposed", 0.5)), samples)
               for pol in (0, 1)}
    figures = closeup_figures(tmp_path, monkeypatch, capsys, nominal, **changes)
    assert figures["close_half_min_pct"] == pytest.approx(100 * (PERIOD / 2 - 14e-12) / PERIOD, abs=0.5)
    assert figures["close_half_max_pct"] == pytest.approx(100 * (PERIOD - 4e-12) / PERIOD, abs=0.5)
    assert figures["sample_lag_min_ps"] == pytest.approx(4, abs=1.1)
    assert figures["sample_lag_max_ps"] == pytest.approx(14, abs=1.1)


def test_closeup_missing_polarity_fails(tmp_path, monkeypatch, capsys, nominal):
    changes = {mux.closeup_name("aligned", pol): closeup_table(0.0, pol, drop_pol=True) for pol in (0, 1)}
    with pytest.raises(ValueError, match="from pol = 1"):
        closeup_figures(tmp_path, monkeypatch, capsys, nominal, **changes)


def test_closeup_missing_run_fails(tmp_path, monkeypatch, capsys, nominal):
    close = dict(nominal_closeups())
    del close[mux.closeup_name("opposed", 1)]
    with pytest.raises(ValueError, match="no such file"):
        figures_of(tmp_path, nominal, monkeypatch, capsys, close)


def test_closeup_cut_short_fails(tmp_path, monkeypatch, capsys, nominal):
    name = mux.closeup_name("aligned", 1)
    table = nominal_closeups()[name]
    keep = table["time"] < table["time"][-1] - 2e-9
    with pytest.raises(ValueError, match="run stops"):
        closeup_figures(tmp_path, monkeypatch, capsys, nominal, **{name: {key: value[keep] for key, value in table.items()}})


def test_closeup_without_handovers_fails(tmp_path, monkeypatch, capsys, nominal):
    name = mux.closeup_name("opposed", 0)
    table = dict(nominal_closeups()[name])
    table["v(sel)"] = np.zeros(table["time"].size)
    with pytest.raises(ValueError, match="0 handovers in the close-up"):
        closeup_figures(tmp_path, monkeypatch, capsys, nominal, **{name: table})


def test_sweep_alone_needs_no_closeups(tmp_path, monkeypatch, capsys, nominal):
    with_closeups = figures_of(tmp_path, nominal, monkeypatch, capsys)
    for name in mux.CLOSEUPS:
        (tmp_path / f"{mux.closeup_name(name[0], name[2])}.txt").unlink()
    alone = waves.run_main(lambda: mux.main(closeups=False), tmp_path, monkeypatch, capsys)
    assert alone["half_min_pct"] == with_closeups["sweep_half_min_pct"]
    assert alone["half_max_pct"] == with_closeups["sweep_half_max_pct"]
    assert "close_half_min_pct" not in alone
    with pytest.raises(ValueError, match="no such file"):
        waves.run_main(mux.main, tmp_path, monkeypatch, capsys)


# input paths

def path_figures(tmp_path, monkeypatch, capsys, nominal, **changes):
    return figures_of(tmp_path, nominal, monkeypatch, capsys, paths=paths_table(**changes))


def test_path_known_answers(tmp_path, monkeypatch, capsys, nominal):
    figures = path_figures(tmp_path, monkeypatch, capsys, nominal)
    for name in ("a", "an", "b", "bn"):
        assert figures[f"path_{name}_ps"] == pytest.approx(1e12 * (PATH_COPY + PATH_REST), abs=1.1)
    assert figures["path_spread_ps"] == pytest.approx(0, abs=1.1)
    assert figures["path_excess_min_ps"] == pytest.approx(0, abs=1.1)
    assert figures["path_excess_max_ps"] == pytest.approx(0, abs=1.1)


@pytest.mark.parametrize("node", ["an_d", "b_d"])
def test_path_of_one_input_later(tmp_path, monkeypatch, capsys, nominal, node):
    figures = path_figures(tmp_path, monkeypatch, capsys, nominal, later={node: 12e-12})
    name = node[:-2]
    assert figures[f"path_{name}_ps"] == pytest.approx(1e12 * (PATH_COPY + PATH_REST) + 12, abs=1.1)
    assert figures["path_a_ps"] == pytest.approx(1e12 * (PATH_COPY + PATH_REST), abs=1.1)
    assert figures["path_spread_ps"] == pytest.approx(12, abs=1.1)


def test_path_of_complement_from_the_true_clock(tmp_path, monkeypatch, capsys, nominal):
    # complement clocks 6 ps early on their true clocks: the complement paths read 6 ps short
    figures = path_figures(tmp_path, monkeypatch, capsys, nominal, skew=-6e-12)
    assert figures["path_an_ps"] == pytest.approx(1e12 * (PATH_COPY + PATH_REST) - 6, abs=1.1)
    assert figures["path_bn_ps"] == pytest.approx(1e12 * (PATH_COPY + PATH_REST) - 6, abs=1.1)
    assert figures["path_b_ps"] == pytest.approx(1e12 * (PATH_COPY + PATH_REST), abs=1.1)


@pytest.mark.parametrize("stretch", [5e-12, -5e-12])
def test_path_high_time_excess(tmp_path, monkeypatch, capsys, nominal, stretch):
    figures = path_figures(tmp_path, monkeypatch, capsys, nominal, stretch=stretch)
    assert figures["path_excess_max_ps"] == pytest.approx(1e12 * stretch, abs=1.1)
    assert figures["path_excess_min_ps"] == pytest.approx(1e12 * stretch, abs=1.1)


def test_path_missing_column_fails(tmp_path, monkeypatch, capsys, nominal):
    with pytest.raises(ValueError, match="missing columns"):
        path_figures(tmp_path, monkeypatch, capsys, nominal, drop="v(xmux.bn_d)")


def test_path_selection_not_held_fails(tmp_path, monkeypatch, capsys, nominal):
    paths = paths_table()
    paths["v(pol)"] = np.zeros(paths["time"].size)
    with pytest.raises(ValueError, match="sel and pol are not"):
        figures_of(tmp_path, nominal, monkeypatch, capsys, paths=paths)


def test_path_without_its_file_fails(tmp_path, monkeypatch, capsys, nominal):
    write_run(tmp_path, nominal, nominal_closeups())
    (tmp_path / "paths.txt").unlink()
    with pytest.raises(ValueError, match="no such file"):
        waves.run_main(mux.main, tmp_path, monkeypatch, capsys)


# stalled starts

class FakeCorner:
    def __init__(self, folder):
        self.folder = folder


def test_stalled_deck_runs_again_with_a_short_ramp(tmp_path, monkeypatch):
    texts = []

    def fake_run(corner, name, text):
        texts.append(text)
        if len(texts) == 1:
            raise mux.StartFailure("timestep too small", 3.0)
        return 5.0

    monkeypatch.setattr(mux, "run_ngspice", fake_run)
    monkeypatch.setattr(mux, "note", lambda corner, text: None)
    deck = f"* deck\n{mux.RAMP}\nR1 a 0 1k\n"
    assert mux.run_started(FakeCorner(tmp_path), "sweep", deck) == 8.0
    assert texts == [deck, f"* deck\n{mux.SHORT_RAMP}\nR1 a 0 1k\n"]


def test_deck_that_stalls_twice_fails(tmp_path, monkeypatch):
    def fake_run(corner, name, text):
        raise mux.StartFailure("timestep too small", 1.0)

    monkeypatch.setattr(mux, "run_ngspice", fake_run)
    monkeypatch.setattr(mux, "note", lambda corner, text: None)
    with pytest.raises(mux.StartFailure):
        mux.run_started(FakeCorner(tmp_path), "sweep", f"{mux.RAMP}\n")


def test_deck_without_the_ramp_fails(tmp_path):
    with pytest.raises(ValueError, match="supply ramp"):
        mux.run_started(FakeCorner(tmp_path), "sweep", "Vdd vdd 0 0.7\n")
