"""Band table, range, overlap, KVCO and the 4 GHz lock point of the ring from the vco bench's waveforms."""

import os
from pathlib import Path

import numpy as np

from isetwin import measure

LEVELS = (0.25, 0.5)
SEARCH_SHARE = 0.25
TARGET_LOW, TARGET_HIGH = 2.5e9, 4.0e9
BANDS = 16
ENDS = {"cold": -40.0, "hot": 125.0}

# probe ramp of the bank unit, as in the deck
PROBE_FROM, PROBE_TO = 0.1e-9, 0.4e-9


def cycle_duties(t, v, level):
    """High time over period of every whole cycle, from one rising edge to the next."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    duties = []
    for rise, following in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < following)]
        if fall.size != 1:
            raise ValueError(f"{fall.size} falling edges between rises at {rise:.4g} s")
        duties.append((fall[0] - rise) / (following - rise))
    if not duties:
        raise ValueError("no whole cycle to judge the duty cycle")
    return np.array(duties)


def duty(t, v, level):
    return float(np.mean(cycle_duties(t, v, level)))


def settled(t, clk, level):
    """Rising edges of an even number of settled cycles, and the samples from the last one before them.

    The ring's first cycle after the held start runs up to 2 % short when hot, so every figure
    starts at the second rising edge and needs two whole cycles after it. Consecutive periods
    differ by about 0.25 % in a pattern that repeats every two periods, so we drop the last cycle
    of an odd count.
    """
    rises = measure.crossings(t, clk, level, "rise")
    if rises.size < 4:
        raise ValueError(f"{rises.size} rising edges, need 4 for two settled periods")
    first = max(int(np.searchsorted(t, rises[1])) - 1, 0)
    return rises[1:rises.size - rises.size % 2], np.arange(t.size) >= first


def measure_point(path):
    data = measure.read_table(path, need=["v(clk)", "v(clkb)", "v(r0p)", "v(vctrl)", "v(vdd)", "v(temp_mark)"])
    t = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    rises, keep = settled(t, data["v(clk)"], vdd / 2)
    tw = t[keep]
    clk = data["v(clk)"][keep]
    cycle = np.diff(rises)
    node = data["v(r0p)"][keep]
    point = {
        "f": float(cycle.size / (rises[-1] - rises[0])),
        "vctrl": float(np.mean(data["v(vctrl)"][keep])),
        "drift": float(abs(cycle[-1] - cycle[0]) / np.mean(cycle)),
        "duty_clk": duty(tw, clk, vdd / 2),
        "duty_clkb": duty(tw, data["v(clkb)"][keep], vdd / 2),
        "swing": float(node.max() - node.min()),
        "temp": run_temperature(data),
    }
    if "v(xbias.rep)" in data:
        point["replica"] = float(np.mean(data["v(xbias.rep)"][keep] - data["v(vbp)"][keep]))
        point["trip"] = float(data["v(trip)"][keep].max())
    return point


def bank_unit(path):
    """Charge of one bank unit over the probe ramp, on less off, over the ramp's swing."""
    data = measure.read_table(path, need=["i(vunit_on)", "i(vunit_off)", "v(probe)"])
    t = data["time"]
    ramp = (t >= PROBE_FROM) & (t <= PROBE_TO)
    if np.count_nonzero(ramp) < 10:
        raise ValueError("the probe ramp holds too few points")
    swing = data["v(probe)"][ramp][-1] - data["v(probe)"][ramp][0]
    current = data["i(vunit_on)"][ramp] - data["i(vunit_off)"][ramp]
    charge = np.trapezoid(current, t[ramp])
    return float(abs(charge / swing))


def lock_band(low, high):
    """Band the search ends on for TARGET_HIGH at the search point, and its 4 GHz vctrl."""
    search = low + SEARCH_SHARE * (high - low)
    below = np.flatnonzero(search <= TARGET_HIGH)
    if below.size == 0:
        raise ValueError("every band runs above 4 GHz at the search point")
    band = int(below[-1])
    vctrl = LEVELS[0] + (LEVELS[1] - LEVELS[0]) * (TARGET_HIGH - low[band]) / (high[band] - low[band])
    return band, min(vctrl, LEVELS[1]), search


def run_temperature(data):
    return float(np.median(data["v(temp_mark)"]))


def end_runs(folder):
    """The 4 GHz point at both ends of the temperature range, by the temperature each run records.

    The deck skips the end run that its own temperature already covers, so the lock run stands in
    for that end.
    """
    lock = folder / "vco_lock.dat"
    runs = {}
    for name, temperature in ENDS.items():
        path = folder / f"vco_{name}.dat"
        if not path.is_file():
            path = lock
        data = measure.read_table(path, need=["v(temp_mark)"])
        if abs(run_temperature(data) - temperature) > 0.5:
            raise ValueError(f"{path.name} ran at {run_temperature(data):g} C, the {name} end is {temperature:g} C")
        runs[name] = measure_point(path)
    return runs


def band_bits(data):
    vdd = float(np.median(data["v(vdd)"]))
    return sum(int(np.median(data[f"v(band{bit})"]) > vdd / 2) << bit for bit in range(4))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bands = [[measure_point(folder / f"vco_band{code}_{level}.dat") for level in LEVELS]
             for code in range(BANDS)]
    unit = bank_unit(folder / f"vco_band0_{LEVELS[0]}.dat")

    f = np.array([[point["f"] for point in band] for band in bands])
    spans = np.column_stack([f[:, 0], f[:, -1]])
    f_low, f_high, overlap_all = measure.band_overlap(spans)

    # bands that reach into the 2.5 to 4.0 GHz range
    used = np.flatnonzero((spans[:, 1] >= TARGET_LOW) & (spans[:, 0] <= TARGET_HIGH))
    if used.size < 2:
        raise ValueError("fewer than two bands reach into 2.5 to 4.0 GHz")
    overlap_used = measure.band_overlap(spans[used[0]:used[-1] + 1])[2]

    kvco = (f[:, 1] - f[:, 0]) / (LEVELS[1] - LEVELS[0])

    # node capacitance from adjacent bands: f_b * C_b = f_(b+1) * (C_b - unit)
    middle = f[:, 1]
    cnode = np.empty(BANDS)
    for code in range(BANDS - 1):
        cnode[code] = middle[code + 1] * unit / (middle[code + 1] - middle[code])
    cnode[-1] = cnode[-2] - unit

    # 4 GHz lock point; the deck made the same choice and ran it at its own temperature and both ends
    band4, vctrl4, search = lock_band(f[:, 0], f[:, 1])
    lock = measure.read_table(folder / "vco_lock.dat",
                              need=["v(clk)", "v(clkb)", "v(vctrl)", "v(vdd)", "v(temp_mark)"]
                              + [f"v(band{bit})" for bit in range(4)])
    if band_bits(lock) != band4:
        raise ValueError(f"the deck ran band {band_bits(lock)} at 4 GHz, the waveforms pick band {band4}")
    point4 = measure_point(folder / "vco_lock.dat")
    if abs(point4["vctrl"] - vctrl4) > 2e-3:
        raise ValueError(f"the deck ran vctrl {point4['vctrl']:.4f} V at 4 GHz, the waveforms give {vctrl4:.4f} V")
    for code, band in enumerate(bands):
        if any(abs(point["temp"] - point4["temp"]) > 0.5 for point in band):
            raise ValueError(f"band {code} ran at another temperature than the 4 GHz point")
    temperatures = {}
    for name, run in end_runs(folder).items():
        if abs(run["vctrl"] - point4["vctrl"]) > 1e-3:
            raise ValueError(f"the {name} run is not at the 4 GHz vctrl")
        temperatures[name] = run["f"]

    vdd = float(np.median(lock["v(vdd)"]))
    keep = settled(lock["time"], lock["v(clk)"], vdd / 2)[1]
    duties = np.concatenate([cycle_duties(lock["time"][keep], lock[name][keep], vdd / 2)
                             for name in ("v(clk)", "v(clkb)")])
    span4 = (f[band4, 1] - f[band4, 0]) / TARGET_HIGH

    # The top band has no band above it, so its step is taken from the band below.
    above = min(band4 + 1, BANDS - 1)
    step4 = (search[above] - search[above - 1]) / TARGET_HIGH

    rows = ["| band | f at 0.25 V (GHz) | f at 0.50 V (GHz) | KVCO (GHz/V) "
            "| overlap with next (%) | Cnode (fF) | Vswing (V) | clk duty (%) |",
            "|---|---|---|---|---|---|---|---|"]
    for code in range(BANDS):
        if code < BANDS - 1:
            narrower = min(np.diff(spans[code]), np.diff(spans[code + 1]))[0]
            overlap = f"{100 * (spans[code, 1] - spans[code + 1, 0]) / narrower:.1f}"
        else:
            overlap = ""
        middle_point = bands[code][1]
        rows.append(f"| {code} | {f[code, 0] / 1e9:.3f} | {f[code, 1] / 1e9:.3f} "
                    f"| {kvco[code] / 1e9:.2f} | {overlap} | {cnode[code] * 1e15:.2f} "
                    f"| {middle_point['swing']:.3f} | {100 * middle_point['duty_clk']:.1f} |")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    temperature = run_temperature(lock)
    (folder / "vco_bands.md").write_text(
        f"Band table of the vco bench at corner {corner} and {temperature:g} C (schematic).\n\n"
        + "\n".join(rows) + "\n")

    points = [point for band in bands for point in band]
    sweep_duties = [100 * point[key] for point in points for key in ("duty_clk", "duty_clkb")]
    figures = {
        "fmin_ghz": f_low / 1e9,
        "fmax_ghz": f_high / 1e9,
        "overlap_pct": overlap_used,
        "overlap_all_pct": overlap_all,
        "kvco_max_ghz_v": float(np.max(kvco[used])) / 1e9,
        "kvco_all_max_ghz_v": float(np.max(kvco)) / 1e9,
        "band_at_4g": float(band4),
        "vctrl_4g_v": vctrl4,
        "kvco_4g_ghz_v": kvco[band4] / 1e9,
        "span_4g_pct": 100 * span4,
        "step_4g_pct": 100 * step4,
        "lock_margin_pct": 100 * min(TARGET_HIGH - f[band4, 0], f[band4, 1] - TARGET_HIGH) / TARGET_HIGH,
        "drift_pct": 100 * (temperatures["hot"] - temperatures["cold"]) / TARGET_HIGH,
        "f_4g_ghz": point4["f"] / 1e9,
        "duty_4g_min_pct": 100 * float(duties.min()),
        "duty_4g_max_pct": 100 * float(duties.max()),
        "vswing_4g_v": point4["swing"],
        "cnode_4g_ff": cnode[band4] * 1e15,
        "qnode_4g_fc": point4["swing"] * cnode[band4] * 1e15,
        "bank_unit_ff": unit * 1e15,
        "duty_min_pct": min(sweep_duties),
        "duty_max_pct": max(sweep_duties),
        "replica_err_mv": 1e3 * max(abs(point["replica"]) for point in points),
        "settle_drift_pct": 100 * max(point["drift"] for point in points),
        "trip_clean_max_v": max(point["trip"] for point in points),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
