import copy
import random
from pathlib import Path

import pytest

from isetwin import characterise, loopsim

CASES = Path(__file__).parent / "cases"
TREF = 4e-9


@pytest.fixture
def fit():
    return loopsim.load_fit(CASES / "standin_tt.json")


def preset_loop(fit, band, share):
    loop = loopsim.LoopSim(fit, random.Random(1), restart_share=share)
    controls = loopsim.Controls(band=band, nsel=3, icp=3, preset=True, restart=True)
    return loop, controls


# fit file

@pytest.mark.parametrize("garble", [
    lambda f: f.pop("bands"),
    lambda f: f.pop("tref_s"),
    lambda f: f.update(search_vctrl=f["vctrl_max"] + 0.1),
    lambda f: f.update(search_vctrl=f["vctrl_min"]),
    lambda f: f.update(icp_a=f["icp_a"][:15]),
    lambda f: f.update(icp_a=[-i for i in f["icp_a"]]),
    lambda f: f.update(c2_f=0),
    lambda f: f.update(bands=f["bands"][::-1]),
    lambda f: f["bands"][3].update(f_hz=f["bands"][3]["f_hz"][::-1]),
    lambda f: f["bands"][3].update(vctrl=f["bands"][3]["vctrl"][:2]),
    lambda f: f.update(pulse_threshold_s=0.0),
    lambda f: f.update(pulse_threshold_s=f["tref_s"]),
])
def test_garbled_fit_fails(fit, garble):
    broken = copy.deepcopy(fit)
    garble(broken)
    with pytest.raises(ValueError):
        loopsim.load_fit(broken)


def test_unreadable_fit_file_fails(tmp_path):
    with pytest.raises(ValueError):
        loopsim.load_fit(tmp_path / "missing.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(ValueError):
        loopsim.load_fit(tmp_path / "bad.json")


# divider, PFD and pulse detector

def test_restart_places_divided_edges(fit):
    loop, controls = preset_loop(fit, 12, 0.4)
    f = characterise.band_frequency(fit, 12, fit["search_vctrl"])
    for _ in range(20):
        loop.step(controls, TREF)
        controls.restart = False
    expected = [(0.4 + 16 * k) / f for k in range(len(loop.edges))]
    assert len(loop.edges) >= 18
    assert loop.edges == pytest.approx(expected, rel=1e-9, abs=1e-16)
    assert loop.ring_hz == pytest.approx(f, rel=1e-9)


@pytest.mark.parametrize("share", [-0.75, 0.0, 0.999])
def test_trial_sign_from_either_offset(fit, share):
    slow = characterise.search_band(fit, 4.0e9)
    fast = slow + 1
    for band, wide in ((slow, "upw"), (fast, "dnw")):
        loop, controls = preset_loop(fit, band, share)
        seen = []
        for _ in range(20):
            loop.step(controls, TREF)
            controls.restart = False
            seen.append((loop.flags.upw, loop.flags.dnw))
            loop.flags = loopsim.Flags()
        last = [s for s in seen if any(s)][-1]
        assert last == ((True, False) if wide == "upw" else (False, True))


def test_early_restart_gives_a_down_pulse(fit):
    loop, controls = preset_loop(fit, 12, -0.5)
    f = characterise.band_frequency(fit, 12, fit["search_vctrl"])
    loop.step(controls, TREF)
    assert loop.flags.dnw and not loop.flags.upw
    assert loop.edges[0] == pytest.approx((16 - 0.5) / f, rel=1e-9)


def test_pump_charge_of_one_up_pulse(fit):
    loop = loopsim.LoopSim(fit, random.Random(1), restart_share=0.5)
    band = characterise.search_band(fit, 3.0e9)
    controls = loopsim.Controls(band=band, nsel=3, icp=3, preset=False, restart=True)
    charge = fit["c1_f"] * loop.state.v1 + fit["c2_f"] * loop.state.v2
    loop.step(controls, TREF)
    offset = loop.restart_offsets[0]
    after = fit["c1_f"] * loop.state.v1 + fit["c2_f"] * loop.state.v2
    assert len(loop.edges) == 1
    assert after - charge == pytest.approx(fit["icp_a"][3] * offset, rel=1e-9)
    assert loop.state.v2 > loop.state.v1


def test_hold_keeps_the_charge(fit):
    loop = loopsim.LoopSim(fit, random.Random(1), restart_share=0.5)
    controls = loopsim.Controls(band=10, nsel=3, icp=3, preset=False, restart=True, hold=True)
    v = loop.state.v2
    loop.step(controls, TREF)
    assert loop.state.v2 == pytest.approx(v, abs=1e-15)


def test_closed_loop_locks_at_n_times_reference(fit):
    loop = loopsim.LoopSim(fit, random.Random(3))
    controls = loopsim.Controls(band=characterise.search_band(fit, 3.5e9), nsel=2, icp=3, preset=False, restart=True)
    for _ in range(400):
        loop.step(controls, TREF)
        controls.restart = False
    assert loop.ring_hz == pytest.approx(3.5e9, rel=1e-5)
    assert fit["vctrl_min"] < loop.state.v2 < fit["vctrl_max"]


def test_lost_reference_gives_wide_down_pulses(fit):
    loop, controls = preset_loop(fit, 12, 0.3)
    controls.preset = False
    loop.step(controls, TREF)
    loop.flags = loopsim.Flags()
    controls.restart = False
    loop.step(controls, TREF, reference=False)
    assert (loop.flags.upw, loop.flags.dnw) == (False, True)


def test_flag_times_the_unmatched_part_alone(fit):
    fit = dict(fit, pulse_threshold_s=45e-12)
    for width, flagged in ((40e-12, False), (50e-12, True)):
        loop = loopsim.LoopSim(fit, random.Random(1))
        loop._pfd_move(-1)
        loop.time = width
        loop._judge_pulse()
        assert (loop.flags.upw, loop.flags.dnw) == (False, flagged)


def test_ring_kick_sets_clock_fault(fit):
    loop = loopsim.LoopSim(fit, random.Random(1))
    loop.kick(0.1)
    assert not loop.flags.ckf
    loop.kick(-0.2)
    assert loop.flags.ckf


# selector

def test_selector_hands_over_on_a_fault():
    for arm, faults, sel in (([True, True], [True, False], 1), ([True, True], [False, True], 0)):
        selector = loopsim.Selector(sel=1 - sel)
        selector.step(arm=arm, faults=faults, release=[False, False], thaw=False)
        assert selector.sel == sel and not selector.freeze


def test_selector_freezes_when_every_armed_loop_faults():
    for arm, faults in (([True, True], [True, True]), ([True, False], [True, False]), ([False, True], [False, True])):
        selector = loopsim.Selector()
        selector.step(arm=arm, faults=faults, release=[False, False], thaw=False)
        assert selector.freeze and selector.hold == [True, True] and selector.sel == 0


def test_flags_of_an_unarmed_loop_are_no_fault():
    selector = loopsim.Selector(sel=1)
    selector.step(arm=[False, True], faults=[True, False], release=[False, False], thaw=False)
    assert selector.sel == 1 and not selector.freeze


def test_lone_armed_loop_takes_the_output():
    selector = loopsim.Selector()
    selector.step(arm=[False, True], faults=[False, False], release=[False, False], thaw=False)
    assert selector.sel == 1
    selector.step(arm=[True, True], faults=[False, False], release=[False, False], thaw=False)
    assert selector.sel == 1
    # A takes the output whenever B is unarmed, armed or not itself
    selector.step(arm=[False, False], faults=[False, False], release=[False, False], thaw=False)
    assert selector.sel == 0


def test_freeze_holds_the_latch_until_thaw():
    selector = loopsim.Selector(freeze=True, hold=[True, True])
    selector.step(arm=[False, True], faults=[False, False], release=[False, True], thaw=False)
    assert selector.sel == 0 and selector.hold == [True, False]
    selector.step(arm=[False, True], faults=[False, False], release=[False, False], thaw=True)
    assert selector.sel == 1 and not selector.freeze


def test_release_does_not_clear_a_standing_loss():
    selector = loopsim.Selector()
    selector.step(arm=[True, True], faults=[True, True], release=[True, True], thaw=True)
    assert selector.hold == [True, True] and selector.freeze
