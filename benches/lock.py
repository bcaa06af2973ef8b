"""Phase error and drift of a lock run, from the PFD's inputs."""

import os
import sys
from pathlib import Path

import numpy as np

from isetwin.measure import phase_errors, read_table

LAST = 10
GROUP = 5


def lock_figures(data, vdd, t_stop):
    t = data["time"]
    if t[-1] < 0.999 * t_stop:
        raise ValueError(f"run ended at {t[-1]:.4g} s, before {t_stop:.4g} s")
    times, errors = phase_errors(t, data["v(ref)"], data["v(div)"], vdd / 2)
    if errors.size < LAST + 1:
        raise ValueError(f"{errors.size} compared edges, need {LAST + 1}")
    last = errors[-LAST:]
    vctrl = next((data[name] for name in data if name.endswith("vctrl)")), None)
    drift = np.mean(last[GROUP:]) - np.mean(last[:GROUP])
    return {
        "initial_phase_error_ps": errors[0] * 1e12,
        "phase_error_ps": np.max(np.abs(last)) * 1e12,
        "drift_ps": abs(drift) * 1e12,
        "mean_phase_error_ps": np.mean(last) * 1e12,
        "vctrl_v": float(np.mean(vctrl[t > times[-LAST]])) if vctrl is not None else float("nan"),
        "compared_edges": errors.size,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m benches.lock T_STOP (the deck's .tran stop time, so a run cut short fails)")
    t_stop = float(sys.argv[1])
    data = read_table(folder / "lock.dat", need=["time", "v(ref)", "v(div)"])
    for name, value in lock_figures(data, vdd, t_stop).items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
