import math

import numpy as np
import pytest

from isetwin import lockrun, model

LOOP = model.Loop(icp=28e-6, kvco=3.1e9, n=16, v0=0.33)
FIT = {"vdd": 0.7, "vswing_v": 0.32, "cnode_f": 25.7e-15}
CODES = {"band": 13, "vctrl": 0.33, "icp": 11, "n": 16}
PRE = {"release": 1e-9, "first_div": 5e-9, "f_start": 4e9, "start": 0}
LOCKED = {"vctrl": 0.33, "zero": 0.33, "error": 0.0}
REF = 1e-9 + LOOP.t_ref * np.arange(8)


def displacement(cycles, kind, when):
    """The model's displacement of each compared edge for a strike at when, times from the first compared edge."""
    first = REF[1]
    if kind == "ring":
        kick = model.ring_strike_phase(lockrun.Q_STRIKE, FIT["vswing_v"], FIT["cnode_f"]) / (2 * math.pi)
        kicks = {"ring_kicks": [(when - first, kick)]}
    else:
        kicks = {"filter_kicks": [(when - first, lockrun.Q_STRIKE)]}
    return model.simulate(LOOP, cycles, **kicks).errors - model.simulate(LOOP, cycles).errors


def fake_runs(monkeypatch, scale, ring_edges=None):
    """Strike runs whose divided edges move by scale times the model's displacement."""
    stops = {}

    def ngspice(folder, name, text):
        stops[folder.name] = float(text.split("tstop=")[1].split()[0])
        return 1.0

    monkeypatch.setattr(lockrun, "ngspice", ngspice)
    monkeypatch.setattr(lockrun, "converged", lambda folder, name, values, *rest: (0, ngspice(folder, name, f"tstop={values['tstop']} ")))
    monkeypatch.setattr(lockrun, "falling_crossing", lambda t, v, near: near)

    def read_run(folder, vdd, stop):
        assert stop == pytest.approx(stops[folder.name], abs=1e-15)
        ref = REF[REF < stop]
        div = ref[1:].copy()
        if folder.name != "clean":
            when = REF[0] + (lockrun.STRIKE_CYCLE + 1.5) * LOOP.t_ref
            div += scale[folder.name] * displacement(div.size, folder.name, when)
        if folder.name == "ring" and ring_edges is not None:
            div = div[:ring_edges]
            ref = ref[:ring_edges + 1]
        t = np.arange(0, stop + 1e-12, 1e-12)
        return {"t": t, "data": {"v(xl.r1p)": np.zeros_like(t)}, "ref": ref, "div": div}

    monkeypatch.setattr(lockrun, "read_run", read_run)
    return stops


def strikes(tmp_path):
    return lockrun.strikes(FIT, CODES, LOOP, tmp_path, "h", "n", PRE, LOCKED)


def test_the_model_s_own_displacement_reads_as_no_error(monkeypatch, tmp_path):
    stops = fake_runs(monkeypatch, {"ring": 1.0, "filter": 1.0})
    figures = strikes(tmp_path)
    # the ring run stops a reference period before the clean and filter runs
    assert stops["clean"] - stops["ring"] == pytest.approx(LOOP.t_ref, rel=1e-9)
    assert stops["filter"] == pytest.approx(stops["clean"], rel=1e-9)
    for name in ("ring", "filter"):
        assert figures[f"{name}_strike_error_pct"] == pytest.approx(0, abs=1e-6)
        assert figures[f"{name}_strike_ps"] == pytest.approx(figures[f"{name}_strike_model_ps"], rel=1e-9)
    assert figures["ring_strike_ps"] < 0 and figures["filter_strike_ps"] < 0


def test_a_doubled_displacement_reads_as_100_percent(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"ring": 2.0, "filter": 0.5})
    figures = strikes(tmp_path)
    assert figures["ring_strike_error_pct"] == pytest.approx(100, rel=1e-6)
    assert figures["filter_strike_error_pct"] == pytest.approx(50, rel=1e-6)
    assert figures["ring_strike_ps"] == pytest.approx(2 * figures["ring_strike_model_ps"], rel=1e-9)


def test_a_ring_run_without_edges_after_the_strike_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"ring": 1.0, "filter": 1.0}, ring_edges=1)
    with pytest.raises(ValueError, match="last compared edge"):
        strikes(tmp_path)
