import re
from pathlib import Path

import numpy as np
import pytest

from benches import vco
import waves
from waves import wave, write_table

DECK = Path(__file__).resolve().parents[1] / "benches" / "vco.sp"
VDD = 0.7
STEP = 60e-12
RAMP = 20e-12
VBP = 0.4
CSCALE = 1.2
TEMP = 25.0

# the ring's first rising edge after the held start, and its first cycle, short and lopsided
FIRST_RISE = 0.3e-9
FIRST_CYCLE = 0.9
FIRST_DUTY = 0.3

# ring model f = K / C, with one bank unit more for every code below 15
UNIT = 1.572e-15
UNIT_OFF = 0.08e-15
FIXED = 12e-15
GAIN = 5.1e9 * FIXED
LOW_SHARE = 0.8


def deck_layout():
    text = DECK.read_text()
    columns = re.search(r'set columns = "(.*)"', text).group(1).split()
    levels = re.findall(r"alterparam level = ([0-9.]+)", text)
    bands = int(re.search(r"while c < (\d+)", text).group(1))
    return ["time"] + columns, levels, bands


COLUMNS, LEVELS, BANDS = deck_layout()


def timebase(stop, edges):
    """Coarse steps plus both ends of every ramp, so each crossing is exact, and a fine probe ramp."""
    corners = np.concatenate([np.asarray(edges) - RAMP / 2, np.asarray(edges) + RAMP / 2])
    probe = np.linspace(vco.PROBE_FROM, vco.PROBE_TO, 31)
    return np.union1d(np.union1d(np.arange(0, stop, STEP), corners), probe)


def probe_columns(t):
    """Probe ramp from VDD - 0.3 V to VDD with the on and off units drawing C dV/dt."""
    ramp = (t >= vco.PROBE_FROM) & (t <= vco.PROBE_TO)
    slope = 0.3 / (vco.PROBE_TO - vco.PROBE_FROM)
    probe = np.interp(t, [vco.PROBE_FROM, vco.PROBE_TO], [VDD - 0.3, VDD])
    return {
        "v(probe)": probe,
        "i(vunit_on)": np.where(ramp, -(UNIT + UNIT_OFF) * slope, 0.0),
        "i(vunit_off)": np.where(ramp, -UNIT_OFF * slope, 0.0),
    }


def clock_edges(frequency, duty=0.5, drift=0.0, cycles=5, duties=None):
    """Rising and falling edges of a first cycle that must not count, then cycles more.

    The drift is shared between the two cycles after the first one, so f is unchanged.
    """
    period = 1 / frequency
    lengths = np.ones(cycles) * period
    lengths[:2] *= [1 + drift, 1 - drift]
    lengths = np.concatenate([[FIRST_CYCLE * period], lengths])
    rises = FIRST_RISE + np.concatenate([[0], np.cumsum(lengths[:-1])])
    duties = np.concatenate([[FIRST_DUTY], np.resize(duties if duties is not None else [duty], cycles)])
    return rises, np.ravel(np.column_stack([rises, rises + duties * lengths]))


def lock_table(frequency, band, vctrl, duties=(0.5,), cycles=8, temp=TEMP):
    """Columns of one run of the 4 GHz point, with its band bits, vctrl and temperature."""
    rises, edges = clock_edges(frequency, cycles=cycles, duties=list(duties))
    t = timebase(rises[-1] + 1 / frequency, edges)
    clk = wave(t, edges)
    columns = {
        "time": t,
        "v(clk)": clk,
        "v(clkb)": wave(t, edges, start_high=True),
        "v(r0p)": VDD - 0.3 + 0.3 * clk / VDD,
        "v(r0n)": VDD - 0.3 * clk / VDD,
        "v(vctrl)": np.full_like(t, vctrl),
        "v(vdd)": np.full_like(t, VDD),
        "v(temp_mark)": np.full_like(t, temp),
    }
    for bit in range(4):
        columns[f"v(band{bit})"] = np.full_like(t, VDD * ((band >> bit) & 1))
    return columns


def point_table(frequency, duty=0.5, swing=0.3, replica=2e-3, drift=0.0, trip=0.01, level=0.25,
                cycles=5, temp=TEMP):
    """Columns of one run, with drift shared between the first two cycles so f is unchanged."""
    period = 1 / frequency
    rises, edges = clock_edges(frequency, duty, drift, cycles)
    t = timebase(rises[-1] + period, edges)
    clk = wave(t, edges)
    clkb = wave(t, edges, start_high=True)

    # the start before the second rising edge must not count
    rep = np.where(t < rises[1] - RAMP, VBP + 0.1, VBP + replica)
    strike = np.where((t > 0.1e-9) & (t < rises[1] - RAMP), 0.5, 0.01)
    strike[np.searchsorted(t, rises[1] + 0.1e-9)] = trip

    columns = {
        "time": t,
        "v(clk)": clk,
        "v(clkb)": clkb,
        "v(r0p)": VDD - swing + swing * clk / VDD,
        "v(r0n)": VDD - swing * clk / VDD,
        "v(r3p)": clk,
        "v(r3n)": clkb,
        "v(trip)": strike,
        "v(vctrl)": np.full_like(t, level),
        "v(vbp)": np.full_like(t, VBP),
        "v(xbias.rep)": rep,
        "v(cscale_mark)": np.full_like(t, CSCALE),
        "v(temp_mark)": np.full_like(t, temp),
        "v(vdd)": np.full_like(t, VDD),
        **probe_columns(t),
    }
    return {name: columns.get(name, np.zeros_like(t)) for name in COLUMNS}


def expected_lock(frequencies):
    """Band and vctrl of the 4 GHz point by the search rule, worked out here on its own."""
    low, high = frequencies[:, 0], frequencies[:, 1]
    band = max(code for code in range(BANDS) if low[code] + 0.25 * (high[code] - low[code]) <= 4e9)
    low_level, high_level = float(LEVELS[0]), float(LEVELS[1])
    vctrl = low_level + (high_level - low_level) * (4e9 - low[band]) / (high[band] - low[band])
    return band, vctrl


def write_bands(folder, frequencies, special=None, lock=None, drift_ghz=(-0.3, 0.4), duties=(0.5,), temp=TEMP):
    """One file a band and vctrl level, frequencies in Hz as [band, level], and the 4 GHz runs.

    As in the deck, an end of the temperature range that the runs' own temperature covers gets no
    run of its own.
    """
    special = special or {}
    for band in range(BANDS):
        for index, level in enumerate(LEVELS):
            options = {"temp": temp, **special.get((band, index), {})}
            table = point_table(frequencies[band, index], level=float(level), **options)
            write_table(folder / f"vco_band{band}_{level}.dat", table)
    band, vctrl = lock or expected_lock(frequencies)
    write_table(folder / "vco_lock.dat", lock_table(4e9, band, vctrl, duties, temp=temp))
    if temp != -40:
        write_table(folder / "vco_cold.dat", lock_table(4e9 + 1e9 * drift_ghz[0], band, vctrl, temp=-40))
    if temp != 125:
        write_table(folder / "vco_hot.dat", lock_table(4e9 + 1e9 * drift_ghz[1], band, vctrl, temp=125))


def run_main(folder, monkeypatch, capsys):
    return waves.run_main(vco.main, folder, monkeypatch, capsys, SIGNOFF_CORNER="tt")


def model_bands():
    capacitance = FIXED + (BANDS - 1 - np.arange(BANDS)) * UNIT
    high = GAIN / capacitance
    return capacitance, np.column_stack([LOW_SHARE * high, high])


def stepped_bands():
    """Bands 0.25 GHz apart and 0.5 GHz wide, 50 % overlap, bands 2 to 9 reach 2.5 to 4 GHz."""
    low = 1.52e9 + 0.25e9 * np.arange(BANDS)
    return np.column_stack([low, low + 0.5e9])


# one run

def test_point_duty_swing_and_replica(tmp_path):
    path = tmp_path / "vco_band3_0.25.dat"
    write_table(path, point_table(3.0e9, duty=0.46, swing=0.28, replica=-6e-3, drift=0.02, trip=0.09))
    point = vco.measure_point(path)
    assert point["f"] == pytest.approx(3.0e9, rel=1e-6)
    assert point["duty_clk"] == pytest.approx(0.46, abs=2e-3)
    assert point["duty_clkb"] == pytest.approx(0.54, abs=2e-3)
    assert point["swing"] == pytest.approx(0.28, abs=1e-6)
    assert point["replica"] == pytest.approx(-6e-3, abs=1e-6)
    assert point["drift"] == pytest.approx(0.02, abs=1e-6)
    assert point["trip"] == pytest.approx(0.09, abs=1e-6)


def alternating_table(frequency, share, periods):
    """One run whose settled periods alternate between (1 + share) and (1 - share) of 1 / frequency."""
    period = 1 / frequency
    lengths = np.array([FIRST_CYCLE] + [1 + share if k % 2 == 0 else 1 - share for k in range(periods)]) * period
    rises = FIRST_RISE + np.concatenate([[0], np.cumsum(lengths)])
    edges = np.ravel(np.column_stack([rises, rises + 0.5 * np.append(lengths, period)]))[:-1]
    t = timebase(rises[-1] + 0.3 * period, edges)
    clk = wave(t, edges)
    columns = {"time": t, "v(clk)": clk, "v(clkb)": wave(t, edges, start_high=True),
               "v(r0p)": VDD - 0.3 + 0.3 * clk / VDD, "v(vctrl)": np.full_like(t, 0.25),
               "v(vdd)": np.full_like(t, VDD), "v(temp_mark)": np.full_like(t, TEMP)}
    return columns


@pytest.mark.parametrize("periods", [2, 3, 4, 5])
def test_alternating_periods_read_over_an_even_count(tmp_path, periods):
    # an odd count of periods 2 % apart would read 0.4 to 0.7 % off
    path = tmp_path / "vco_band3_0.25.dat"
    write_table(path, alternating_table(3.0e9, 0.01, periods))
    point = vco.measure_point(path)
    assert point["f"] == pytest.approx(3.0e9, rel=1e-5)
    assert point["drift"] == pytest.approx(0.02, abs=1e-4)
    assert point["duty_clk"] == pytest.approx(0.5, abs=2e-3)


def test_bank_unit_from_probe(tmp_path):
    path = tmp_path / "vco_band0_0.25.dat"
    write_table(path, point_table(2.0e9))
    assert vco.bank_unit(path) == pytest.approx(UNIT, rel=1e-3)


def test_cycle_duties_alternate():
    t = np.linspace(0, 4e-9, 4001)
    edges = np.ravel([[0.5e-9 + k * 0.5e-9, 0.5e-9 + k * 0.5e-9 + (0.23e-9 if k % 2 else 0.27e-9)]
                      for k in range(6)])
    duties = vco.cycle_duties(t, wave(t, edges), VDD / 2)
    assert duties[::2] == pytest.approx(0.54, abs=2e-3)
    assert duties[1::2] == pytest.approx(0.46, abs=2e-3)


# whole sweep

def test_band_table_from_ring_model(tmp_path, monkeypatch, capsys):
    capacitance, frequencies = model_bands()
    special = {
        (13, 1): {"swing": 0.42},
        (6, 0): {"duty": 0.46},
        (9, 1): {"replica": -5e-3},
        (2, 1): {"drift": 0.02},
        (11, 0): {"trip": 0.07},
    }
    write_bands(tmp_path, frequencies, special, duties=(0.47, 0.52))
    figures = run_main(tmp_path, monkeypatch, capsys)

    # bands 8 to 14 reach into 2.5 to 4 GHz; at a quarter of the range band 14 is the last below 4 GHz
    assert figures["fmin_ghz"] == pytest.approx(LOW_SHARE * GAIN / capacitance[0] / 1e9, rel=1e-3)
    assert figures["fmax_ghz"] == pytest.approx(5.1, rel=1e-3)
    assert figures["overlap_pct"] == pytest.approx(100 * (1 - 4 * UNIT / capacitance[14]), rel=1e-3)
    assert figures["overlap_all_pct"] == pytest.approx(100 * (1 - 4 * UNIT / capacitance[15]), rel=1e-3)
    kvco = (1 - LOW_SHARE) * GAIN / capacitance / (float(LEVELS[1]) - float(LEVELS[0]))
    assert figures["kvco_max_ghz_v"] == pytest.approx(kvco[14] / 1e9, rel=1e-3)
    assert figures["kvco_all_max_ghz_v"] == pytest.approx(kvco[15] / 1e9, rel=1e-3)
    assert figures["band_at_4g"] == 14
    low, high = frequencies[14]
    assert figures["vctrl_4g_v"] == pytest.approx(0.25 + 0.25 * (4e9 - low) / (high - low), abs=1e-4)
    assert figures["span_4g_pct"] == pytest.approx(100 * (high - low) / 4e9, rel=1e-3)
    search = frequencies[:, 0] + 0.25 * (frequencies[:, 1] - frequencies[:, 0])
    assert figures["step_4g_pct"] == pytest.approx(100 * (search[15] - search[14]) / 4e9, rel=1e-3)
    assert figures["lock_margin_pct"] == pytest.approx(100 * (4e9 - low) / 4e9, rel=1e-3)
    assert figures["drift_pct"] == pytest.approx(100 * 0.7 / 4, rel=1e-3)
    assert figures["f_4g_ghz"] == pytest.approx(4, rel=1e-4)
    assert figures["duty_4g_min_pct"] == pytest.approx(47, abs=0.2)
    assert figures["duty_4g_max_pct"] == pytest.approx(52, abs=0.2)
    assert figures["vswing_4g_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["bank_unit_ff"] == pytest.approx(UNIT * 1e15, rel=1e-3)
    assert figures["cnode_4g_ff"] == pytest.approx(capacitance[14] * 1e15, rel=1e-3)
    assert figures["qnode_4g_fc"] == pytest.approx(0.3 * capacitance[14] * 1e15, rel=1e-3)
    assert figures["duty_min_pct"] == pytest.approx(46, abs=0.2)
    assert figures["duty_max_pct"] == pytest.approx(54, abs=0.2)
    assert figures["replica_err_mv"] == pytest.approx(5, rel=1e-3)
    assert figures["settle_drift_pct"] == pytest.approx(2, rel=1e-3)
    assert figures["trip_clean_max_v"] == pytest.approx(0.07, rel=1e-3)

    table = (tmp_path / "vco_bands.md").read_text()
    assert table.count("\n| ") == BANDS + 1
    assert f"| 13 | {frequencies[13, 0] / 1e9:.3f} | {frequencies[13, 1] / 1e9:.3f} " in table


@pytest.mark.parametrize("first_worst", [True, False])
def test_worst_band_and_point_either_order(tmp_path, monkeypatch, capsys, first_worst):
    frequencies = stepped_bands()

    # raising a band narrows its overlap with the band below, and 30 % must beat 40 % in either place
    frequencies[3] += 0.10e9 if first_worst else 0.05e9
    frequencies[8] += 0.05e9 if first_worst else 0.10e9

    # widening a band raises its KVCO, and 2.4 must beat 2.2 GHz/V in either place
    frequencies[5, 1] += 0.10e9 if first_worst else 0.05e9
    frequencies[6, 1] += 0.05e9 if first_worst else 0.10e9

    # worse still outside 2.5 to 4 GHz, which only the _all figures see
    frequencies[12] += 0.20e9
    frequencies[13, 1] += 0.30e9

    worse = {"duty": 0.44, "replica": -6e-3, "drift": 0.03, "trip": 0.12}
    milder = {"duty": 0.47, "replica": 4e-3, "drift": 0.01, "trip": 0.08}
    first, last = (0, 0), (BANDS - 1, len(LEVELS) - 1)
    special = {first: worse, last: milder} if first_worst else {first: milder, last: worse}
    write_bands(tmp_path, frequencies, special)
    figures = run_main(tmp_path, monkeypatch, capsys)

    assert figures["overlap_pct"] == pytest.approx(30, rel=1e-3)
    assert figures["overlap_all_pct"] == pytest.approx(10, rel=1e-3)
    assert figures["kvco_max_ghz_v"] == pytest.approx(2.4, rel=1e-3)
    assert figures["kvco_all_max_ghz_v"] == pytest.approx(3.2, rel=1e-3)
    assert figures["duty_min_pct"] == pytest.approx(44, abs=0.2)
    assert figures["duty_max_pct"] == pytest.approx(56, abs=0.2)
    assert figures["replica_err_mv"] == pytest.approx(6, rel=1e-3)
    assert figures["settle_drift_pct"] == pytest.approx(3, rel=1e-3)
    assert figures["trip_clean_max_v"] == pytest.approx(0.12, rel=1e-3)


# broken sweeps

@pytest.fixture
def good_sweep(tmp_path):
    write_bands(tmp_path, model_bands()[1])
    return tmp_path


def test_missing_band_fails(good_sweep, monkeypatch, capsys):
    (good_sweep / f"vco_band7_{LEVELS[1]}.dat").unlink()
    with pytest.raises(ValueError, match="no such file"):
        run_main(good_sweep, monkeypatch, capsys)


def test_garbled_file_fails(good_sweep, monkeypatch, capsys):
    path = good_sweep / f"vco_band4_{LEVELS[0]}.dat"
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[1] = "nan"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="nan"):
        run_main(good_sweep, monkeypatch, capsys)


def test_missing_column_fails(good_sweep, monkeypatch, capsys):
    path = good_sweep / f"vco_band0_{LEVELS[0]}.dat"
    table = point_table(model_bands()[1][0, 0])
    del table["v(clk)"]
    write_table(path, table)
    with pytest.raises(ValueError, match="missing columns"):
        run_main(good_sweep, monkeypatch, capsys)


def test_stopped_ring_fails(good_sweep, monkeypatch, capsys):
    path = good_sweep / f"vco_band9_{LEVELS[1]}.dat"
    table = point_table(model_bands()[1][9, 1])
    table["v(clk)"] = np.full_like(table["time"], VDD)
    write_table(path, table)
    with pytest.raises(ValueError, match="0 rising edges, need 4"):
        run_main(good_sweep, monkeypatch, capsys)


def test_lock_run_in_another_band_fails(tmp_path, monkeypatch, capsys):
    frequencies = model_bands()[1]
    band, vctrl = expected_lock(frequencies)
    write_bands(tmp_path, frequencies, lock=(band - 1, vctrl))
    with pytest.raises(ValueError, match="ran band 13"):
        run_main(tmp_path, monkeypatch, capsys)


def test_lock_run_at_another_vctrl_fails(tmp_path, monkeypatch, capsys):
    frequencies = model_bands()[1]
    band, vctrl = expected_lock(frequencies)
    write_bands(tmp_path, frequencies, lock=(band, vctrl + 0.01))
    with pytest.raises(ValueError, match="ran vctrl"):
        run_main(tmp_path, monkeypatch, capsys)


def test_missing_temperature_run_fails(good_sweep, monkeypatch, capsys):
    (good_sweep / "vco_hot.dat").unlink()
    with pytest.raises(ValueError, match="vco_lock.dat ran at 25 C, the hot end is 125 C"):
        run_main(good_sweep, monkeypatch, capsys)


def test_end_run_at_another_temperature_fails(good_sweep, monkeypatch, capsys):
    band, vctrl = expected_lock(model_bands()[1])
    write_table(good_sweep / "vco_cold.dat", lock_table(3.7e9, band, vctrl, temp=25))
    with pytest.raises(ValueError, match="vco_cold.dat ran at 25 C, the cold end is -40 C"):
        run_main(good_sweep, monkeypatch, capsys)


def test_band_at_another_temperature_fails(tmp_path, monkeypatch, capsys):
    frequencies = model_bands()[1]
    write_bands(tmp_path, frequencies, special={(5, 1): {"temp": 125}})
    with pytest.raises(ValueError, match="band 5 ran at another temperature"):
        run_main(tmp_path, monkeypatch, capsys)


def test_short_run_fails(good_sweep, monkeypatch, capsys):
    # a run that stops after its third rising edge holds one settled period
    path = good_sweep / f"vco_band15_{LEVELS[0]}.dat"
    write_table(path, point_table(model_bands()[1][15, 0], cycles=2))
    with pytest.raises(ValueError, match="3 rising edges, need 4"):
        run_main(good_sweep, monkeypatch, capsys)


def test_bands_out_of_order_fail(tmp_path, monkeypatch, capsys):
    frequencies = model_bands()[1]
    frequencies[[6, 7]] = frequencies[[7, 6]]
    write_bands(tmp_path, frequencies)
    with pytest.raises(ValueError, match="do not rise"):
        run_main(tmp_path, monkeypatch, capsys)


# runs at the ends of the temperature range

@pytest.mark.parametrize("temp", [-40, 125])
def test_lock_run_stands_in_for_its_own_end(tmp_path, monkeypatch, capsys, temp):
    # the cold end runs 0.6 GHz below the hot one either way round
    drift_ghz = (-0.6, 0.0) if temp == 125 else (0.0, 0.6)
    write_bands(tmp_path, model_bands()[1], drift_ghz=drift_ghz, temp=temp)
    assert not (tmp_path / ("vco_hot.dat" if temp == 125 else "vco_cold.dat")).exists()
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["drift_pct"] == pytest.approx(100 * 0.6 / 4, rel=1e-3)
    assert f"and {temp} C" in (tmp_path / "vco_bands.md").read_text()


def test_top_band_takes_its_step_from_below(tmp_path, monkeypatch, capsys):
    # slowed by a fifth, every band's search point is below 4 GHz, so the search ends on band 15
    frequencies = 0.8 * model_bands()[1]
    write_bands(tmp_path, frequencies, lock=(15, 0.25 + 0.25 * (4e9 - frequencies[15, 0])
                                            / (frequencies[15, 1] - frequencies[15, 0])))
    figures = run_main(tmp_path, monkeypatch, capsys)
    search = frequencies[:, 0] + 0.25 * (frequencies[:, 1] - frequencies[:, 0])
    assert figures["band_at_4g"] == 15
    assert figures["step_4g_pct"] == pytest.approx(100 * (search[15] - search[14]) / 4e9, rel=1e-3)
    assert figures["lock_margin_pct"] == pytest.approx(100 * (frequencies[15, 1] - 4e9) / 4e9, rel=1e-3)


def test_run_lengths_hold_the_fourth_edge():
    """The deck's predictions leave room for two periods after the second rising edge."""
    text = DECK.read_text()
    share = float(re.search(r"let stoplow = ([0-9.]+) \* estlow", text).group(1))
    assert re.search(r"let stophigh = " + re.escape(str(share)) + r" \* esthigh", text)
    first = float(re.search(r"let estlow = 1 / ([0-9.e]+)", text).group(1))
    second = float(re.search(r"let estlow = ([0-9.]+) \* pl\[15\]", text).group(1))
    assert "rise=2" in text and "rise=4" in text

    # the first edge comes up to 0.96 periods after the start, band 15 at 0.25 V runs 3.48 GHz
    # at slow and -40 C, and band 14 lies up to 7.4 % below it
    edges = 3 + 0.96
    assert share / edges / first > 1 / 3.48e9
    assert share / edges * second > 1.074
    assert share / edges < 1.1
