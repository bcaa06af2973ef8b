"""Datasheet plots from the run folders of `signoff sim` (make plots)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from isetwin import lockrun, measure  # noqa: E402

LEVELS = (0.25, 0.5)


def tuning(folder, out, corner="tt"):
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    for code in range(16):
        f = []
        for level in LEVELS:
            data = measure.read_table(folder / f"vco_band{code}_{level}.dat", need=["v(clk)", "v(vdd)"])
            t = data["time"]
            f.append(measure.frequency(t, data["v(clk)"], np.median(data["v(vdd)"]) / 2, start=0.5e-9) / 1e9)
        axes.plot(LEVELS, f, marker="o", markersize=2, linewidth=1)
        axes.annotate(str(code), (LEVELS[1], f[1]), fontsize=6, xytext=(3, -2), textcoords="offset points")
    axes.axhspan(2.5, 4.0, color="0.9", zorder=0)
    axes.set_xlabel("Vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning by band, vco bench, {corner}, schematic", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def lock(track, out, corner):
    tarm, times, transistor, modelled = lockrun.read_track(track)
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(times * 1e9, transistor * 1e12, marker=".", markersize=4, linewidth=1, label="transistors")
    axes.plot(times * 1e9, modelled * 1e12, "x", markersize=3, color="C1", label="model")
    for limit in (-50, 50):
        axes.axhline(limit, color="C3", linestyle="--", linewidth=0.8)
    axes.axhline(0, color="0.6", linewidth=0.5)
    if tarm < times[-1]:
        axes.axvline(tarm * 1e9, color="0.4", linestyle=":", linewidth=0.8)
        axes.annotate("armed", (tarm * 1e9, 0.04), xycoords=("data", "axes fraction"), fontsize=7,
                      xytext=(3, 0), textcoords="offset points")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("PFD phase error (ps)")
    axes.set_title(f"Lock from 0.2 ns, lock bench, {corner}, schematic and model", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": "isetwin.plots from the lock bench's track file"})
    plt.close(figure)


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    out = Path("doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    for corner in ("tt", "slow", "fast"):
        folder = runs / f"isetwin.sim.vco/spec/vco/{corner}"
        if corner == "tt" or folder.is_dir():
            tuning(folder, out / f"tuning_{corner}.png", corner)
    for corner in ("tt", "slow", "fast"):
        track = runs / f"isetwin.sim.lock/spec/lock/{corner}/lock/lock/track.csv"
        if track.is_file():
            lock(track, out / f"lock_{corner}.png", corner)


if __name__ == "__main__":
    main()
