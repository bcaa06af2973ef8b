"""Band table, range, overlap and KVCO of the ring from the vco bench's waveforms."""

import os
from pathlib import Path

import numpy as np

from isetwin import measure

LEVELS = (0.25, 0.5)
START = 0.5e-9
TARGET_LOW, TARGET_HIGH = 2.5e9, 4.0e9

# smallest bank capacitor of the delaycell before cscale; every adjacent band pair differs by it
BANK_UNIT = 1.31e-15


def duty(t, v, level):
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    return float(np.mean(highs) / np.mean(np.diff(rises)))


def measure_point(path):
    data = measure.read_table(path, need=["v(clk)", "v(vctrl)", "v(vdd)", "v(cscale_mark)"])
    t = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    keep = t >= START
    tw = t[keep]
    clk = data["v(clk)"][keep]
    frequency = measure.frequency(tw, clk, vdd / 2)
    cycle = measure.periods(tw, clk, vdd / 2)
    node = data["v(r0p)"][keep]
    return {
        "cscale": float(np.median(data["v(cscale_mark)"])),
        "f": frequency,
        "drift": float(abs(cycle[-1] - cycle[0]) / np.mean(cycle)),
        "duty_clk": duty(tw, clk, vdd / 2),
        "duty_clkb": duty(tw, data["v(clkb)"][keep], vdd / 2),
        "swing": float(node.max() - node.min()),
        "replica": float(np.mean(data["v(xbias.rep)"][keep] - data["v(vbp)"][keep])),
        "trip": float(data["v(trip)"][keep].max()),
    }


def measure_band(folder, code):
    return {"points": [measure_point(folder / f"vco_band{code}_{level}.dat") for level in LEVELS]}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bands = [measure_band(folder, code) for code in range(16)]
    unit = BANK_UNIT * bands[0]["points"][0]["cscale"]

    f = np.array([[point["f"] for point in band["points"]] for band in bands])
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
    cnode = np.empty(16)
    for code in range(15):
        cnode[code] = middle[code + 1] * unit / (middle[code + 1] - middle[code])
    cnode[15] = cnode[14] - unit

    # point nearest 4 GHz
    code4, level4 = np.unravel_index(np.argmin(np.abs(f - TARGET_HIGH)), f.shape)
    swing4 = bands[code4]["points"][level4]["swing"]

    points = [point for band in bands for point in band["points"]]
    duties = [100 * point[key] for point in points for key in ("duty_clk", "duty_clkb")]

    rows = ["| band | f at 0.25 V (GHz) | f at 0.50 V (GHz) | KVCO (GHz/V) "
            "| overlap with next (%) | Cnode (fF) | Vswing (V) | clk duty (%) |",
            "|---|---|---|---|---|---|---|---|"]
    for code in range(16):
        if code < 15:
            narrower = min(np.diff(spans[code]), np.diff(spans[code + 1]))[0]
            overlap = f"{100 * (spans[code, 1] - spans[code + 1, 0]) / narrower:.1f}"
        else:
            overlap = ""
        middle_point = bands[code]["points"][1]
        rows.append(f"| {code} | {f[code, 0] / 1e9:.3f} | {f[code, 1] / 1e9:.3f} "
                    f"| {kvco[code] / 1e9:.2f} | {overlap} | {cnode[code] * 1e15:.2f} "
                    f"| {middle_point['swing']:.3f} | {100 * middle_point['duty_clk']:.1f} |")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    (folder / "vco_bands.md").write_text(
        f"Band table of the vco bench at corner {corner} (schematic).\n\n" + "\n".join(rows) + "\n")

    figures = {
        "fmin_ghz": f_low / 1e9,
        "fmax_ghz": f_high / 1e9,
        "overlap_pct": overlap_used,
        "overlap_all_pct": overlap_all,
        "kvco_max_ghz_v": float(np.max(kvco[used])) / 1e9,
        "kvco_all_max_ghz_v": float(np.max(kvco)) / 1e9,
        "band_at_4g": float(code4),
        "vswing_4g_v": swing4,
        "cnode_4g_ff": cnode[code4] * 1e15,
        "qnode_4g_fc": swing4 * cnode[code4] * 1e15,
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "replica_err_mv": 1e3 * max(abs(point["replica"]) for point in points),
        "settle_drift_pct": 100 * max(point["drift"] for point in points),
        "trip_clean_max_v": max(point["trip"] for point in points),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
