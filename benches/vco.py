"""Band table, range, overlap and KVCO of the ring from the vco bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from isetwin import measure  # noqa: E402

LEVELS = (0.25, 0.375, 0.5)
STARTUP = 0.7e-9
SETTLE = 0.3e-9
TARGET_LOW, TARGET_HIGH = 2.5e9, 4.0e9

# smallest bank capacitor of the delaycell before cscale; every adjacent band pair differs by it
BANK_UNIT = 1.31e-15


def windows(t, vctrl):
    """Settled time span of each vctrl level."""
    spans = []
    for level in LEVELS:
        inside = np.flatnonzero(np.abs(vctrl - level) < 2e-3)
        if inside.size == 0:
            raise ValueError(f"vctrl never settles at {level} V")
        start = max(t[inside[0]] + SETTLE, STARTUP)
        spans.append((start, t[inside[-1]]))
    return spans


def duty(t, v, level):
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    return float(np.mean(highs) / np.mean(np.diff(rises)))


def delay_ratio(t, inp, out, period):
    """Delay from a rising input crossing to the output crossing nearest one period later."""
    edges_in = measure.crossings(t, inp, 0.0, "rise")
    edges_out = measure.crossings(t, out, 0.0, "rise")
    delays = []
    for edge in edges_in:
        expected = edge + period
        if expected > t[-1] - 0.25 * period:
            break
        nearest = edges_out[np.argmin(np.abs(edges_out - expected))]
        delays.append(nearest - edge)
    if len(delays) < 2:
        raise ValueError("too few delay-line edges")
    return float(np.mean(delays) / period)


def measure_band(path):
    data = measure.read_table(path, need=["v(clk)", "v(vctrl)", "v(vdd)", "v(cscale_mark)"])
    t = data["time"] if "time" in data else data[next(iter(data))]
    vdd = float(np.median(data["v(vdd)"]))
    result = {"vdd": vdd, "cscale": float(np.median(data["v(cscale_mark)"])), "points": []}
    for start, stop in windows(t, data["v(vctrl)"]):
        keep = (t >= start) & (t <= stop)
        tw = t[keep]
        frequency = measure.frequency(tw, data["v(clk)"][keep], vdd / 2)
        ring_in = data["v(r3p)"][keep] - data["v(r3n)"][keep]
        ring_out = data["v(dlp)"][keep] - data["v(dln)"][keep]
        node = data["v(r0p)"][keep]
        result["points"].append({
            "f": frequency,
            "duty_clk": duty(tw, data["v(clk)"][keep], vdd / 2),
            "duty_clkb": duty(tw, data["v(clkb)"][keep], vdd / 2),
            "swing": float(node.max() - node.min()),
            "replica": float(np.mean(data["v(xbias.rep)"][keep] - data["v(vbp)"][keep])),
            "trip": float(data["v(trip)"][keep].max()),
            "delay": delay_ratio(tw, ring_in, ring_out, 1.0 / frequency),
        })
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bands = [measure_band(folder / f"vco_band{code}.dat") for code in range(16)]
    unit = BANK_UNIT * bands[0]["cscale"]

    f = np.array([[point["f"] for point in band["points"]] for band in bands])
    spans = np.column_stack([f[:, 0], f[:, -1]])
    f_low, f_high, overlap_all = measure.band_overlap(spans)

    # bands that reach into the 2.5 to 4.0 GHz range
    used = np.flatnonzero((spans[:, 1] >= TARGET_LOW) & (spans[:, 0] <= TARGET_HIGH))
    if used.size >= 2:
        overlap_used = measure.band_overlap(spans[used[0]:used[-1] + 1])[2]
    else:
        overlap_used = float("nan")

    step = LEVELS[1] - LEVELS[0]
    kvco = np.max(np.diff(f, axis=1), axis=1) / step

    # node capacitance from adjacent bands: f_b * C_b = f_(b+1) * (C_b - unit)
    middle = f[:, 1]
    cnode = np.empty(16)
    for code in range(15):
        cnode[code] = middle[code + 1] * unit / (middle[code + 1] - middle[code])
    cnode[15] = cnode[14] - unit

    # point nearest 4 GHz
    code4, level4 = np.unravel_index(np.argmin(np.abs(f - TARGET_HIGH)), f.shape)
    swing4 = bands[code4]["points"][level4]["swing"]

    def delay_near(target):
        code, level = np.unravel_index(np.argmin(np.abs(f - target)), f.shape)
        return bands[code]["points"][level]["delay"], f[code, level]

    delay_2g5, f_2g5 = delay_near(TARGET_LOW)
    delay_4g0, f_4g0 = delay_near(TARGET_HIGH)

    points = [point for band in bands for point in band["points"]]
    duties = [100 * point[key] for point in points for key in ("duty_clk", "duty_clkb")]

    rows = ["| band | f at 0.25 V (GHz) | f at 0.375 V (GHz) | f at 0.50 V (GHz) | KVCO (GHz/V) "
            "| overlap with next (%) | Cnode (fF) | Vswing (V) | clk duty (%) | delay line / T |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for code in range(16):
        if code < 15:
            narrower = min(np.diff(spans[code]), np.diff(spans[code + 1]))[0]
            overlap = f"{100 * (spans[code, 1] - spans[code + 1, 0]) / narrower:.1f}"
        else:
            overlap = ""
        middle_point = bands[code]["points"][1]
        rows.append(f"| {code} | {f[code, 0] / 1e9:.3f} | {f[code, 1] / 1e9:.3f} | {f[code, 2] / 1e9:.3f} "
                    f"| {kvco[code] / 1e9:.2f} | {overlap} | {cnode[code] * 1e15:.2f} "
                    f"| {middle_point['swing']:.3f} | {100 * middle_point['duty_clk']:.1f} "
                    f"| {middle_point['delay']:.3f} |")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    (folder / "vco_bands.md").write_text(
        f"Band table of the vco bench at corner {corner} (schematic).\n\n" + "\n".join(rows) + "\n")

    figures = {
        "fmin_ghz": f_low / 1e9,
        "fmax_ghz": f_high / 1e9,
        "overlap_pct": overlap_used,
        "overlap_all_pct": overlap_all,
        "kvco_max_ghz_v": float(np.max(kvco[used])) / 1e9 if used.size else float("nan"),
        "kvco_all_max_ghz_v": float(np.max(kvco)) / 1e9,
        "band_at_4g": float(code4),
        "vswing_4g_v": swing4,
        "cnode_4g_ff": cnode[code4] * 1e15,
        "qnode_4g_fc": swing4 * cnode[code4] * 1e15,
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "replica_err_mv": 1e3 * max(abs(point["replica"]) for point in points),
        "trip_clean_max_v": max(point["trip"] for point in points),
        "delay_ratio_2g5": delay_2g5,
        "delay_ratio_2g5_at_ghz": f_2g5 / 1e9,
        "delay_ratio_4g0": delay_4g0,
        "delay_ratio_4g0_at_ghz": f_4g0 / 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
