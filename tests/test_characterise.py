import json
import math

import numpy as np
import pytest

from isetwin import characterise as ch
from isetwin import model


def synthetic_fit(ratio=1.07, f0=1.5e9, slope=0.9, search=0.3125, icp_unit=5e-6, rscale=1.0, cscale=1.0):
    """Bands a fixed ratio apart, each rising by `slope` of its frequency a volt."""
    levels = sorted({0.25, search, 0.45 if search < 0.45 else 0.3, 0.5})
    bands = [{"band": b, "vctrl": levels, "f_hz": [f0 * ratio ** b * (1 + slope * (v - 0.25)) for v in levels]}
             for b in range(16)]
    return {"generated_by": "test", "corner": "tt", "vdd": 0.7, "temp": 25, "rscale": rscale, "cscale": cscale,
            "wire_scale": 1, "tref_s": 4e-9, "vctrl_min": 0.25, "vctrl_max": 0.5, "search_vctrl": search,
            "bands": bands, "icp_a": [icp_unit * (k + 1) for k in range(16)], "r_ohm": 10e3 * rscale,
            "c1_f": 12e-12 * cscale, "c2_f": 0.3e-12 * cscale, "pfd_reset_s": 45e-12, "div_delay_s": 40e-12,
            "restart_offset_s": [-100e-12, 90e-12], "vswing_v": 0.31, "cnode_f": 11e-15}


def band_at(fit, band, vctrl):
    return 1.5e9 * 1.07 ** band * (1 + 0.9 * (vctrl - 0.25))


TABLE = {10: 3, 12: 4, 14: 5, 16: 6}


# ring

def test_ring_frequency_of_a_sine():
    t = np.linspace(0, 3e-9, 30001)
    diff = 0.3 * np.sin(2 * math.pi * 4e9 * t + 0.4)
    assert ch.ring_frequency(t, diff, 1e-9) == pytest.approx(4e9, rel=1e-5)


def test_ring_frequency_needs_whole_periods():
    t = np.linspace(0, 1.5e-9, 3001)
    with pytest.raises(ValueError, match="whole periods"):
        ch.ring_frequency(t, np.sin(2 * math.pi * 2e9 * t), 1e-9)


def test_ring_frequency_over_fewer_periods():
    t = np.linspace(0, 1.6e-9, 16001)
    diff = 0.3 * np.sin(2 * math.pi * 3e9 * t + 1.1)
    assert ch.ring_frequency(t, diff, 0.5e-9, periods=2) == pytest.approx(3e9, rel=1e-5)
    with pytest.raises(ValueError, match="need 4"):
        ch.ring_frequency(t, diff, 0.5e-9, periods=4)


def test_grid_point_measured_from_its_own_settle():
    # 20 % fast until 0.65 ns, and too short for three periods after 1 ns
    t = np.linspace(0, 1.6e-9, 16001)
    phase = 2 * math.pi * 3e9 * (t + 0.2 * np.minimum(t, 0.65e-9))
    data = {"time": t, "v(r3p)": 0.35 + 0.15 * np.sin(phase), "v(r3n)": 0.35 - 0.15 * np.sin(phase),
            "v(r0p)": 0.35 + 0.1 * np.sin(phase)}
    point = ch.ring_point(data, 1.6e-9, ch.GRID)
    assert point["f"] == pytest.approx(3e9, rel=1e-4)
    assert point["swing"] == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(ValueError, match="ended"):
        ch.ring_point(data, 2e-9, ch.GRID)
    with pytest.raises(ValueError, match="whole periods"):
        ch.ring_point(data, 1.6e-9)


# about what the ring shows: 0.05 % slow at 3 ps against 2 ps near 4.5 GHz
A_STEP = 4.9


def at_step(f0, step):
    return f0 * (1 - A_STEP * step ** 2 * f0 ** 2)


def test_step_coefficient_of_known_pairs():
    truth = [2e9, 4.5e9]
    coarse = [{"f": at_step(f, 3e-12), "step": 3e-12} for f in truth]
    fine = [{"f": at_step(f, 2e-12), "step": 2e-12} for f in truth]
    a = ch.step_coefficient(coarse, fine)
    assert a == pytest.approx(A_STEP, rel=2e-3)
    # fine and coarse swapped give the same a, since each run names its own step
    assert ch.step_coefficient(fine, coarse) == pytest.approx(a, rel=2e-3)
    # a 3 ps point goes up to its 2 ps frequency, a 1 ps retry comes down to it
    assert ch.at_step(coarse[1], a) == pytest.approx(fine[1]["f"], rel=1e-6)
    assert ch.at_step({"f": at_step(truth[1], 1e-12), "step": 1e-12}, a) == pytest.approx(fine[1]["f"], rel=1e-6)
    assert ch.at_step(fine[0], a) == fine[0]["f"]


def test_step_coefficient_needs_pairs_at_two_steps():
    run = {"f": 3e9, "step": 3e-12}
    with pytest.raises(ValueError, match="pairs"):
        ch.step_coefficient([run, run], [run])
    with pytest.raises(ValueError, match="two steps"):
        ch.step_coefficient([run], [run])
    with pytest.raises(ValueError):
        ch.step_coefficient([], [])


def test_band_grid_reuses_the_ends_and_corrects_the_step(monkeypatch, tmp_path):
    levels = [0.25, 0.3125, 0.40625, 0.5]
    calls = []

    def truth(point):
        return 2e9 * 1.06 ** point.band * (1 + 0.8 * (point.vctrl - 0.25))

    def run_ring(spice, name, points, parts=1, strict=True, timing=ch.FULL):
        calls.append((name, len(points), timing.step, timing.start))
        # band 9 at the top level failed at 3 ps and ran at 1 ps
        steps = [1e-12 if (p.band, p.vctrl) == (9, 0.5) else timing.step for p in points]
        return [{"f": at_step(truth(p), step), "step": step, "swing": 0.3} for p, step in zip(points, steps)]

    monkeypatch.setattr(ch, "run_ring", run_ring)
    bands, a = ch.measure_bands(None, levels, ch.GRID)
    start = ch.GRID.start
    assert sorted(calls) == sorted([("ring_ends", 2, 3e-12, start), ("ring_bands", 62, 3e-12, start),
                                    ("ring_check", 2, 2e-12, start)])
    assert a == pytest.approx(A_STEP, rel=5e-3)
    for entry in bands:
        want = [at_step(truth(ch.RingPoint(entry["band"], level, 0)), 2e-12) for level in levels]
        assert entry["f_hz"] == pytest.approx(want, rel=2e-6)
        assert entry["f_run_hz"][0] < want[0]
    assert bands[9]["step_s"] == [3e-12, 3e-12, 3e-12, 1e-12]


def test_node_capacitance_from_the_loaded_ring():
    # f C is constant: 10 fF and 1 fF extra slow the ring by 10/11
    assert ch.node_capacitance(4e9, 4e9 * 10 / 11, 1e-15) == pytest.approx(10e-15, rel=1e-9)
    with pytest.raises(ValueError):
        ch.node_capacitance(4e9 * 10 / 11, 4e9, 1e-15)


# pump

def pump_waveform(up=20e-6, down=18e-6):
    t = np.linspace(0, ch.PUMP_TIMES["stop"], 2801)
    vctrl = np.full_like(t, 0.35)
    into = np.zeros_like(t)
    into[(t > 0.5e-9) & (t < 1.35e-9)] = -up
    into[(t > 1.8e-9) & (t < 2.65e-9)] = down
    return {"time": t, "v(vctrl)": vctrl, "v(vcs)": vctrl + 10.0 * into}


def test_pump_currents_have_their_signs():
    up, down = ch.pump_currents(pump_waveform(20e-6, 18e-6))
    assert up == pytest.approx(20e-6, rel=1e-6)
    assert down == pytest.approx(18e-6, rel=1e-6)
    up, down = ch.pump_currents(pump_waveform(18e-6, 20e-6))
    assert (up, down) == (pytest.approx(18e-6, rel=1e-6), pytest.approx(20e-6, rel=1e-6))


def test_pump_run_cut_short_fails():
    data = pump_waveform()
    keep = data["time"] < 2.0e-9
    with pytest.raises(ValueError):
        ch.pump_currents({name: values[keep] for name, values in data.items()})


# divider and PFD

def square(t, first, period, high, vdd=0.7, edge=10e-12):
    phase = np.mod(t - first, period)
    level = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return np.where(t < first, 0.0, vdd * level)


def divider_waveform(offset=60e-12, delay=37e-12):
    t = np.arange(0, 5.0e-9, 0.5e-12)
    clock_period = 250e-12
    ref = square(t, 0.3e-9, 4e-9, 2e-9)
    clock = square(t, 0.1e-9, clock_period, 125e-12)
    # divided edge `offset` after the second reference edge, `delay` after the clock edge that caused it
    first = 0.3e-9 + 4e-9 + offset
    clock_edge = first - delay
    clock = square(t, clock_edge - 10 * clock_period, clock_period, 125e-12)
    half = 0.7 - square(t, clock_edge + 15e-12 - 2 * clock_period, 2 * clock_period, 250e-12)
    div = square(t, first, 4e-9, 2e-9)
    return {"time": t, "v(ref)": ref, "v(clk)": clock, "v(half)": half, "v(div)": div}


def test_divider_figures_known_delays():
    for offset in (60e-12, -80e-12):
        figures = ch.divider_figures(divider_waveform(offset=offset, delay=37e-12), 0.7, 4.9e-9)
        assert figures["restart_offset"] == pytest.approx(offset, abs=0.5e-12)
        assert figures["div_delay"] == pytest.approx(37e-12, abs=0.5e-12)


def test_divider_without_divided_edge_fails():
    data = divider_waveform()
    data["v(div)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="no divided edge"):
        ch.divider_figures(data, 0.7, 4.9e-9)


def test_pfd_reset_takes_the_wider_pulse():
    t = np.arange(0, ch.PFD_STOP, 0.25e-12)
    for up_width, dn_width in ((40e-12, 46e-12), (46e-12, 40e-12)):
        data = {"time": t, "v(up)": square(t, 0.23e-9, 1e-9, up_width), "v(dn)": square(t, 0.23e-9, 1e-9, dn_width)}
        assert ch.pfd_reset(data, 0.7) == pytest.approx(46e-12, abs=0.5e-12)


def test_pfd_without_pulse_fails():
    t = np.arange(0, ch.PFD_STOP, 1e-12)
    with pytest.raises(ValueError):
        ch.pfd_reset({"time": t, "v(up)": np.zeros_like(t), "v(dn)": square(t, 0.23e-9, 1e-9, 40e-12)}, 0.7)


def lone_up(delay=45e-12):
    t = np.arange(0, ch.PFD_STOP, 0.25e-12)
    return {"time": t, "v(up)": square(t, 0.61e-9, 1e-9, 0.5e-9), "v(dn)": np.zeros_like(t),
            "v(xpulse.upd)": square(t, 0.61e-9 + delay, 1e-9, 0.5e-9)}


def test_pulse_threshold_from_the_lone_up_pulse():
    for delay in (45e-12, 90e-12):
        assert ch.pulse_threshold(lone_up(delay), 0.7) == pytest.approx(delay, abs=0.5e-12)


@pytest.mark.parametrize("garble", [
    lambda d: d.update({"v(xpulse.upd)": np.zeros_like(d["time"])}),
    lambda d: d.update({"v(dn)": np.full_like(d["time"], 0.7)}),
    lambda d: d.update({"v(up)": np.zeros_like(d["time"])}),
])
def test_pulse_threshold_garbled_fails(garble):
    data = lone_up()
    garble(data)
    with pytest.raises(ValueError):
        ch.pulse_threshold(data, 0.7)


# band search by the logic's rule

def test_search_ends_on_the_band_just_below_at_the_search_point():
    fit = synthetic_fit()
    search = fit["search_vctrl"]
    for target in (2.5e9, 3.0e9, 3.5e9, 4.0e9):
        band = ch.search_band(fit, target)
        assert band_at(fit, band, search) < target <= band_at(fit, band + 1, search)


def test_search_point_moves_the_band():
    # the same target from a higher search point needs a lower band
    low = ch.search_band(synthetic_fit(search=0.26), 4.0e9)
    high = ch.search_band(synthetic_fit(search=0.49), 4.0e9)
    assert high < low


def test_search_fails_out_of_range():
    fit = synthetic_fit()
    with pytest.raises(ValueError, match="band 15 does not reach"):
        ch.search_band(fit, 10e9)
    with pytest.raises(ValueError, match="band 0 is fast"):
        ch.search_band(fit, 1.0e9)


def test_vctrl_for_inverts_the_band():
    fit = synthetic_fit()
    vctrl = ch.vctrl_for(fit, 12, 3.8e9)
    assert band_at(fit, 12, vctrl) == pytest.approx(3.8e9, rel=2e-3)
    with pytest.raises(ValueError, match="outside band"):
        ch.vctrl_for(fit, 0, 4e9)


def test_pick_codes_follows_the_rule_and_table():
    fit = synthetic_fit()
    codes = ch.pick_codes(fit, 16, table=TABLE)
    assert codes["band"] == ch.search_band(fit, 4e9)
    assert codes["icp_code"] == 6
    assert codes["n_code"] == 3
    assert codes["vctrl"] > fit["search_vctrl"]
    assert codes["kvco"] == pytest.approx(1.5e9 * 1.07 ** codes["band"] * 0.9, rel=0.02)
    with pytest.raises(ValueError):
        ch.pick_codes(fit, 15, table=TABLE)


def test_band_that_falls_with_vctrl_is_refused():
    fit = synthetic_fit()
    fit["bands"][3]["f_hz"] = fit["bands"][3]["f_hz"][::-1]
    with pytest.raises(ValueError, match="rise"):
        ch.band_curve(fit, 3)


# pump table and fit file

def test_pump_table_parsed(tmp_path):
    path = tmp_path / "pump_table.svh"
    path.write_text("// codes\n" + "".join(f"localparam logic [3:0] ICP_N{n} = 4'd{code};\n"
                                           for n, code in TABLE.items()))
    assert ch.pump_table(path) == TABLE


def test_pump_table_garbled_or_missing(tmp_path):
    path = tmp_path / "pump_table.svh"
    path.write_text("localparam logic [3:0] ICP_N10 = 4'd3;\nlocalparam logic [3:0] ICP_N12 = 4'dx;\n")
    with pytest.raises(ValueError, match="ICP_N12"):
        ch.pump_table(path)
    with pytest.raises(FileNotFoundError):
        ch.pump_table(tmp_path / "none.svh")


def test_the_register_table_reads():
    table = ch.pump_table()
    assert sorted(table) == [10, 12, 14, 16]


def test_fit_round_trip_and_garbled(tmp_path):
    fit = synthetic_fit()
    path = tmp_path / "fit.json"
    ch.write_fit(fit, path)
    assert ch.read_fit(path)["search_vctrl"] == fit["search_vctrl"]
    path.write_text(json.dumps({key: value for key, value in fit.items() if key != "icp_a"}))
    with pytest.raises(ValueError, match="icp_a"):
        ch.read_fit(path)
    path.write_text("{not json")
    with pytest.raises(ValueError, match="not JSON"):
        ch.read_fit(path)
    with pytest.raises(ValueError, match="no such"):
        ch.read_fit(tmp_path / "none.json")


def test_printed_value_and_spice_errors():
    assert ch.printed("x\npreset_v = 0.2800\n", "preset_v") == pytest.approx(0.28)
    with pytest.raises(ValueError):
        ch.printed("preset = 1\n", "preset_v")
    assert ch.SPICE_ERROR.search("Error: no such vector v(x)")
    assert ch.SPICE_ERROR.search("doAnalyses: TRAN:  Timestep too small; time = 1e-10")
    assert not ch.SPICE_ERROR.search("error_count = 0")


def test_corner_needs_signoff_environment():
    with pytest.raises(ValueError, match="SIGNOFF_"):
        ch.Corner.from_environment({"SIGNOFF_CORNER": "tt"})


# model at a characterised corner

def test_corner_budget_matches_a_hand_loop():
    fit = synthetic_fit()
    icp = {10: 20e-6, 12: 25e-6, 14: 30e-6, 16: 35e-6}
    rows = model.corner_budget(fit, icp, table=TABLE)
    for row in rows:
        codes = ch.pick_codes(fit, row["n"], table=TABLE)
        loop = model.Loop(icp=icp[row["n"]], kvco=codes["kvco"], n=row["n"])
        assert row["fc"] == pytest.approx(model.unity_gain_frequency(loop), rel=1e-9)
        assert row["pm"] == pytest.approx(model.phase_margin(loop), rel=1e-9)
    with pytest.raises(ValueError, match="N = 16"):
        model.corner_budget(fit, {10: 1e-5, 12: 1e-5, 14: 1e-5}, table=TABLE)


def test_corner_budget_uses_the_spread_filter():
    nominal = model.corner_budget(synthetic_fit(), {n: 25e-6 for n in ch.DIVIDERS}, table=TABLE)
    wide = model.corner_budget(synthetic_fit(rscale=1.2), {n: 25e-6 for n in ch.DIVIDERS}, table=TABLE)
    # fc follows Icp R KVCO / N, so 20 % more R raises it by about 20 %
    for low, high in zip(nominal, wide):
        assert high["fc"] / low["fc"] == pytest.approx(1.2, rel=0.05)


def test_pump_table_proposal_nearest_target():
    fits = {"tt": synthetic_fit(), "slow": synthetic_fit(icp_unit=4.5e-6), "fast": synthetic_fit(icp_unit=5.5e-6)}
    proposal = model.propose_pump_table(fits)
    for n, entry in proposal.items():
        code = entry["code"]
        kvco = ch.pick_codes(fits["tt"], n, table=TABLE)["kvco"]
        fc = {k: model.unity_gain_frequency(model.fitted_loop(fits["tt"], n, 5e-6 * (k + 1), kvco)) for k in range(16)}
        best = min(range(16), key=lambda k: abs(math.log(fc[k] / 8e6)))
        assert code == best
        assert entry["inside"]
    assert model.code_step(8) == pytest.approx(1 / 9)


def test_pump_table_proposal_needs_the_nominal_fit():
    with pytest.raises(ValueError, match="tt"):
        model.propose_pump_table({"slow": synthetic_fit()})


# filter from the netlist

FILTER = """* the cells
.subckt filter vctrl vss
R1 vctrl zero {10k*rscale}
C1 zero vss {12p*cscale}
C2 vctrl vss {0.3p*cscale}
Cw_vctrl vctrl vss {cwire*wire_scale}
Cw_zero zero vss {cwire*wire_scale}
.ends filter
"""


def test_filter_values_from_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FILTER)
    values = ch.filter_values(path, 1.2, 0.8)
    assert values["r_ohm"] == pytest.approx(12e3)
    assert values["c1_f"] == pytest.approx(9.6e-12)
    assert values["c2_f"] == pytest.approx(0.24e-12)


def test_filter_values_swapped_capacitors(tmp_path):
    # C1 and C2 are told apart by their nodes, not their names
    path = tmp_path / "cells.spice"
    path.write_text(FILTER.replace("C1 zero vss {12p*cscale}", "C1 zero vss {0.3p*cscale}")
                    .replace("C2 vctrl vss {0.3p*cscale}", "C2 vctrl vss {12p*cscale}"))
    values = ch.filter_values(path, 1.0, 1.0)
    assert (values["c1_f"], values["c2_f"]) == (pytest.approx(0.3e-12), pytest.approx(12e-12))


def test_filter_values_missing_or_garbled(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FILTER.replace("{10k*rscale}", "{10k*rscale*2}"))
    with pytest.raises(ValueError, match="element value"):
        ch.filter_values(path, 1.0, 1.0)
    path.write_text(FILTER.replace(".subckt filter", ".subckt other"))
    with pytest.raises(ValueError, match="no filter"):
        ch.filter_values(path, 1.0, 1.0)
    path.write_text(FILTER.replace("C2 vctrl vss {0.3p*cscale}\n", ""))
    with pytest.raises(ValueError, match="one R"):
        ch.filter_values(path, 1.0, 1.0)


def test_lock_point_follows_the_rule_where_the_search_works():
    fit = synthetic_fit()
    point = ch.lock_point(fit, 16, table=TABLE)
    assert point["by_rule"] and point["band"] == ch.pick_codes(fit, 16, table=TABLE)["band"]


def test_search_ends_on_band_15_when_it_is_slow_at_the_search_point():
    # band 15 is slow at the search point but reaches the target near the top of its range, so the
    # logic ends on band 15 and locks there
    fit = synthetic_fit()
    target = band_at(fit, 15, 0.45)
    assert band_at(fit, 15, fit["search_vctrl"]) < target
    codes = ch.pick_codes(fit, 16, target, table=TABLE)
    assert codes["band"] == 15
    assert codes["vctrl"] == pytest.approx(0.45, abs=1e-3)
    point = ch.lock_point(fit, 16, target, table=TABLE)
    assert point["by_rule"] and point["band"] == 15


def test_lock_point_beyond_the_search():
    # below band 0 at the search point: the rule fails, and the lock point is the band whose
    # Vctrl for the target lies nearest the middle of the range
    fit = synthetic_fit()
    target = band_at(fit, 0, 0.27)
    assert band_at(fit, 0, fit["search_vctrl"]) > target
    with pytest.raises(ValueError, match="calibration fails"):
        ch.pick_codes(fit, 16, target, table=TABLE)
    point = ch.lock_point(fit, 16, target, table=TABLE)
    assert not point["by_rule"] and point["band"] == 0
    assert point["vctrl"] == pytest.approx(0.27, abs=1e-3)
    with pytest.raises(ValueError, match="outside every band"):
        ch.lock_point(fit, 16, 20e9, table=TABLE)


# the lock bench's own characterisation

def test_lock_characterisation_runs_only_the_visited_bands(monkeypatch, tmp_path):
    search = 0.3125
    levels = [ch.VCTRL_MIN, search, 0.5 * (search + ch.VCTRL_MAX), ch.VCTRL_MAX]
    full = synthetic_fit(search=search)
    for entry in full["bands"]:
        entry["vctrl"] = levels
        entry["f_hz"] = [band_at(full, entry["band"], v) for v in levels]
    runs = []

    def run_ring(spice, name, points, parts=1, strict=True):
        runs.append(name)
        return [{"f": band_at(full, p.band, p.vctrl) * (0.9 if p.cextra else 1.0), "swing": 0.3} for p in points]

    monkeypatch.setattr(ch, "preset_level", lambda spice: search)
    monkeypatch.setattr(ch, "band_stops", lambda spice, levels: [2e-9] * ch.BANDS)
    monkeypatch.setattr(ch, "run_ring", run_ring)
    monkeypatch.setattr(ch, "measure_pump", lambda spice, name, cases: [
        {"up": 5e-6 * (code + 1), "dn": 5e-6 * (code + 1), "icp": 5e-6 * (code + 1)} for code, _ in cases])
    monkeypatch.setattr(ch, "filter_values", lambda netlist, rscale, cscale: {"r_ohm": 1e4, "c1_f": 1e-11, "c2_f": 3e-13})
    monkeypatch.setattr(ch, "pump_table", lambda: TABLE)
    corner = ch.Corner("tt", 0.7, 25, 1, 1, 1, tmp_path / "h", tmp_path / "n")
    fit, lock, top, details, _ = ch.characterise_lock(corner, tmp_path, 4.0e9)

    assert lock == ch.pick_codes(full, 16, 4.0e9, table=TABLE)
    assert top == ch.pick_codes(full, 16, table=TABLE)
    assert lock["band"] == 13
    # the trials 8, 12, 14 and 13 at the search point, bands 15 and 0, then band 13 at every level
    assert sorted(runs) == sorted(["ring_band15_1", "ring_band0_1", "ring_band8_1", "ring_band12_1",
                                   "ring_band14_1", "ring_band13_1", "ring_band13_0", "ring_band13_2",
                                   "ring_band13_3", "ring_node"])
    assert fit["cnode_f"] == pytest.approx(9 * ch.EXTRA_NODE_C)
    assert fit["icp_a"][3] == pytest.approx(20e-6)


def test_lock_characterisation_fails_when_the_search_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ch, "preset_level", lambda spice: 0.3125)
    monkeypatch.setattr(ch, "band_stops", lambda spice, levels: [2e-9] * ch.BANDS)
    monkeypatch.setattr(ch, "run_ring", lambda spice, name, points, parts=1, strict=True: [{"f": 5e9, "swing": 0.3}] * len(points))
    monkeypatch.setattr(ch, "filter_values", lambda netlist, rscale, cscale: {})
    corner = ch.Corner("tt", 0.7, 25, 1, 1, 1, tmp_path / "h", tmp_path / "n")
    with pytest.raises(ValueError, match="band 0 is fast"):
        ch.characterise_lock(corner, tmp_path, 4.0e9)
