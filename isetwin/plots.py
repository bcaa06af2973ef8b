"""Datasheet plots from the run folders of `signoff sim` (make plots)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from isetwin import measure, model  # noqa: E402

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


def lock(folder, out, loop=None):
    data = measure.read_table(folder / "lock.dat", need=["v(ref)", "v(div)"])
    t = data["time"]
    times, errors = measure.phase_errors(t, data["v(ref)"], data["v(div)"], 0.35)
    vctrl = next(data[name] for name in data if name.endswith("vctrl)"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), dpi=110, sharex=True)
    top.plot(times * 1e9, errors * 1e12, marker=".", markersize=3, linewidth=1, label="transistors")
    if loop is not None:
        run = model.simulate(loop, errors.size, phase_error=errors[0])
        top.plot(times * 1e9, np.array(run.errors) * 1e12, "x", markersize=3, label="model")
        top.legend(fontsize=7)
    top.axhline(0, color="0.6", linewidth=0.5)
    top.set_ylabel("PFD phase error (ps)")
    bottom.plot(t * 1e9, vctrl, linewidth=0.8)
    bottom.set_ylabel("Vctrl (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title("Lock of one loop from 0.2 ns, lock bench, tt, schematic", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    out = Path("doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    for corner in ("tt", "slow", "fast"):
        folder = runs / f"isetwin.sim.vco/spec/vco/{corner}"
        if corner == "tt" or folder.is_dir():
            tuning(folder, out / f"tuning_{corner}.png", corner)
    # pump code 3 (20 uA) and the band's KVCO near 4 GHz from the vco bench at tt
    lock(runs / "isetwin.sim.lock/spec/lock/tt", out / "lock_tt.png", model.Loop(icp=20e-6, kvco=3.9e9, n=16))


if __name__ == "__main__":
    main()
