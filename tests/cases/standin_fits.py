"""Stand-in fit files from the first loop's vco figures, until the model bench writes its own."""

import json
import sys
from pathlib import Path

# lowest and highest ring frequency of the band set, band span S (README results, architecture)
FIRST_LOOP = {
    "tt": {"vdd": 0.7, "temp": 25, "scale": 1.0, "low": 1.5e9, "high": 5.74e9, "span": 0.24},
    "slow": {"vdd": 0.665, "temp": 125, "scale": 1.2, "low": 1.08e9, "high": 4.09e9, "span": 0.17},
    "fast": {"vdd": 0.735, "temp": -40, "scale": 0.8, "low": 2.3e9, "high": 8.62e9, "span": 0.27},
}
VCTRL_MIN, VCTRL_MAX = 0.25, 0.5


def standin(corner):
    c = FIRST_LOOP[corner]
    step = (c["high"] / (1 + c["span"]) / c["low"]) ** (1 / 15)
    points = [VCTRL_MIN + (VCTRL_MAX - VCTRL_MIN) * k / 4 for k in range(5)]
    bands = []
    for b in range(16):
        bottom = c["low"] * step ** b
        # slope falling by a fifth over the range, as in the first loop's ring
        shares = [(k / 4) * (1.1 - 0.1 * k / 4) for k in range(5)]
        bands.append({"band": b, "vctrl": points, "f_hz": [bottom * (1 + c["span"] * s) for s in shares]})
    return {
        "generated_by": f"tests/cases/standin_fits.py, stand-in from the first loop's vco figures, corner {corner}",
        "corner": corner, "vdd": c["vdd"], "temp": c["temp"],
        "rscale": c["scale"], "cscale": c["scale"], "wire_scale": 1,
        "tref_s": 4e-9,
        "vctrl_min": VCTRL_MIN, "vctrl_max": VCTRL_MAX,
        "search_vctrl": VCTRL_MIN + 0.25 * (VCTRL_MAX - VCTRL_MIN),
        "bands": bands,
        "icp_a": [5e-6 * (k + 1) / c["scale"] for k in range(16)],
        "r_ohm": 10e3 * c["scale"], "c1_f": 12e-12 * c["scale"], "c2_f": 0.3e-12 * c["scale"],
        "pfd_reset_s": 45e-12,
        "div_delay_s": 60e-12,
        "restart_offset_s": [-185e-12, 80e-12],
        "vswing_v": 0.3, "cnode_f": 13e-15,
    }


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for corner in FIRST_LOOP:
        (folder / f"standin_{corner}.json").write_text(json.dumps(standin(corner), indent=1) + "\n")
