"""Model bench: block characterisation at the corner, then the model (role model), or the lock point alone and the transistor lock run (role lock)."""

import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from isetwin import characterise, jitter, model

ROLES = ("model", "lock")


def show(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def band_figures(fit, codes):
    """Span S and step D of the band that 4.0 GHz uses, and the lock point's worst margin for that band."""
    band = codes["band"]
    low, search, high = fit["vctrl_min"], fit["search_vctrl"], fit["vctrl_max"]
    f_low = characterise.band_frequency(fit, band, low)
    f_high = characterise.band_frequency(fit, band, high)
    span = f_high / f_low - 1
    position = (search - low) / (high - low)
    lower = min(band, characterise.BANDS - 2)
    step = (characterise.band_frequency(fit, lower + 1, search)
            / characterise.band_frequency(fit, lower, search) - 1)
    share = (characterise.band_frequency(fit, band, search) / f_low - 1) / span
    return {"band_4g": band, "band_span_pct": 100 * span, "band_step_pct": 100 * step,
            "search_share": position, "search_share_f": share,
            "lock_room_pct": 100 * min(share * span, span * (1 - share) - step),
            "vctrl_4g_v": codes["vctrl"], "kvco_4g_ghz_v": codes["kvco"] / 1e9}


def characterisation_figures(fit, details):
    figures = {"search_vctrl_v": fit["search_vctrl"], "vswing_v": fit["vswing_v"],
               "cnode_ff": fit["cnode_f"] * 1e15, "qnode_fc": fit["vswing_v"] * fit["cnode_f"] * 1e15,
               "pfd_reset_ps": fit["pfd_reset_s"] * 1e12, "div_delay_ps": fit["div_delay_s"] * 1e12,
               "restart_offset_min_ps": fit["restart_offset_s"][0] * 1e12,
               "restart_offset_max_ps": fit["restart_offset_s"][1] * 1e12,
               "icp_unit_ua": fit["icp_a"][0] * 1e6, "icp_code15_ua": fit["icp_a"][15] * 1e6,
               "f_low_ghz": fit["bands"][0]["f_hz"][0] / 1e9, "f_high_ghz": fit["bands"][-1]["f_hz"][-1] / 1e9,
               "ring_step_correction_4g_pct": 100 * (characterise.at_step({"f": 4e9, "step": characterise.GRID.step},
                                                                          details["ring_step_c"]) / 4e9 - 1)}
    mismatch = [abs(entry["up"] - entry["dn"]) / entry["icp"] for entry in details["pump"]]
    figures["pump_mismatch_max_pct"] = 100 * max(mismatch)
    return figures


# the jitter row names the slow corner alone
JITTER_CORNERS = ("slow",)


def retune(fit, folder):
    """Frequency change with the logic in the loop, once the logic's model loop is there."""
    try:
        from isetwin import logicsim
    except ImportError:
        return
    # A retune that does not complete prints no figure, so its row fails with the reason in the log.
    try:
        show("retune_us", logicsim.retune_us(fit, folder / "retune"))
    except RuntimeError as error:
        print(f"retune failed: {error}", file=sys.stderr)


def noise(fit, folder, corner, row):
    spice = characterise.Spice(corner, folder / "noise")
    codes = characterise.lock_point(fit, 16)
    result = jitter.run(spice, fit, codes, row["icp"])
    for name, value in result["jitter"].items():
        show(f"jitter_{name.replace(' ', '_')}_ps", value * 1e12)
    # the ring nodes counted one by one, without the correlation of a device that drives two
    for name, value in result["jitter_nodewise"].items():
        show(f"jitter_{name.replace(' ', '_')}_nodewise_ps", value * 1e12)
    free = float(np.interp(1e6, result["frequency"], result["free"]))
    show("ring_noise_1mhz_dbc", 10 * math.log10(free / 2))
    show("gamma_max", result["gamma_max"])
    show("noise_cpu_s", sum(spice.cpu.values()))
    jitter.plot(result, folder / f"jitter_{corner.name}.png",
                f"Jitter estimate at 4.0 GHz by source, model bench, {corner.name}, schematic")
    # an estimate from device noise and simulated sensitivities, not a periodic noise analysis
    show("jitter_ps", result["jitter_total"] * 1e12)


def lock_currents(details):
    """Pump current of the table's code at each N's own lock Vctrl."""
    measured = {entry["n"]: entry["icp"] for entry in details["pump"] if "n" in entry}
    missing = [n for n in characterise.DIVIDERS if n not in measured]
    if missing:
        raise ValueError(f"no pump current at the lock point of N = {missing}")
    return measured


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ROLES:
        sys.exit(f"usage: python3 -m benches.model {'|'.join(ROLES)}")
    role = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = characterise.Corner.from_environment()

    if role == "lock":
        lock(corner, folder)
        return

    fit, details, cpu = characterise.characterise(corner, folder / "characterisation")
    characterise.write_fit(fit, folder / "fit.json")
    record = {**details, "cpu_s": cpu}
    (folder / "characterisation.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    cpu_characterisation = sum(cpu.values())

    codes = characterise.lock_point(fit, 16)
    for name, value in {**characterisation_figures(fit, details), **band_figures(fit, codes)}.items():
        show(name, value)
    show("characterise_cpu_s", cpu_characterisation)

    if role == "model":
        rows = model.corner_budget(fit, lock_currents(details))
        # N whose target the band search cannot reach; their rows use a lock point it cannot find
        missed = [row["n"] for row in rows if not row["by_rule"]]
        for n in missed:
            print(f"band search fails for N = {n}: {details['locks'][n]['reason']}", file=sys.stderr)
        show("search_fails", len(missed))
        for row in rows:
            show(f"bw_n{row['n']}_mhz", row["fc"] / 1e6)
            show(f"pm_n{row['n']}_deg", row["pm"])
        show("bw_min_mhz", min(row["fc"] for row in rows) / 1e6)
        show("bw_max_mhz", max(row["fc"] for row in rows) / 1e6)
        show("pm_min_deg", min(row["pm"] for row in rows))
        retune(fit, folder)
        if corner.name in JITTER_CORNERS:
            noise(fit, folder, corner, {row["n"]: row for row in rows}[16])
    show(f"{role}_cpu_s", cpu_seconds())


def lock(corner, folder):
    """The lock run on the codes of the bands the search visits; the model bench prints the rest."""
    from isetwin import lockrun
    began = time.monotonic()
    fit, codes, top, details, cpu = characterise.characterise_lock(corner, folder / "characterisation",
                                                                   lockrun.TARGET_HZ)
    (folder / "characterisation.json").write_text(json.dumps(details, indent=1, default=float) + "\n")
    figures = {"search_vctrl_v": fit["search_vctrl"], "vswing_v": fit["vswing_v"],
               "cnode_ff": fit["cnode_f"] * 1e15, "qnode_fc": fit["vswing_v"] * fit["cnode_f"] * 1e15,
               "icp_unit_ua": fit["icp_a"][0] * 1e6, "icp_code15_ua": fit["icp_a"][15] * 1e6,
               "band_4g": top["band"], "vctrl_4g_v": top["vctrl"], "kvco_4g_ghz_v": top["kvco"] / 1e9,
               "characterise_cpu_s": sum(cpu.values())}
    for name, value in figures.items():
        show(name, value)
    for name, value in lockrun.run(fit, folder / "lock", codes=codes).items():
        show(name, float(value))
    show("lock_cpu_s", cpu_seconds())
    show("lock_wall_s", time.monotonic() - began)


if __name__ == "__main__":
    main()
