"""Phase error and drift of the behavioural lock run, from the PFD's inputs."""

import os
import sys
from pathlib import Path

from isetwin.lockrun import lock_figures, paired_errors
from isetwin.measure import crossings, read_table

T_REF = 4e-9


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m benches.lock T_STOP (the deck's .tran stop time, so a run cut short fails)")
    t_stop = float(sys.argv[1])
    folder = Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    data = read_table(folder / "lock.dat", need=["time", "v(ref)", "v(div)"])
    t = data["time"]
    if t[-1] < t_stop * (1 - 1e-6):
        raise ValueError(f"run ended at {t[-1]:.4g} s, before {t_stop:.4g} s")

    # this deck has no release edge, so the first reference edge is compared as well
    ref = crossings(t, data["v(ref)"], level, "rise")
    div = crossings(t, data["v(div)"], level, "rise")
    times, errors = paired_errors(ref, div, T_REF, t_stop, skip_first=False)
    for name, value in lock_figures(times, errors).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
