import pytest

from benches import model as bench
from isetwin import characterise as ch
from test_characterise import TABLE, synthetic_fit


def test_band_figures_of_a_known_band_set():
    fit = synthetic_fit(ratio=1.07, slope=0.9, search=0.3125)
    figures = bench.band_figures(fit, ch.pick_codes(fit, 16, table=TABLE))
    span = 0.9 * 0.25
    assert figures["band_span_pct"] == pytest.approx(100 * span, rel=1e-6)
    assert figures["band_step_pct"] == pytest.approx(7.0, rel=1e-6)
    assert figures["search_share"] == pytest.approx(0.25)
    # the low side (p S) is the smaller margin here
    assert figures["lock_room_pct"] == pytest.approx(100 * 0.25 * span, rel=1e-3)


def test_lock_room_takes_the_high_side_when_the_search_point_is_high():
    fit = synthetic_fit(ratio=1.07, slope=0.9, search=0.45)
    figures = bench.band_figures(fit, ch.pick_codes(fit, 10, table=TABLE))
    span = 0.9 * 0.25
    assert figures["lock_room_pct"] == pytest.approx(100 * (span * 0.2 - 0.07), rel=1e-3)


def test_lock_currents_need_every_n():
    details = {"pump": [{"n": n, "icp": 2e-5} for n in (10, 12, 14, 16)] + [{"code": 0, "icp": 5e-6}]}
    assert bench.lock_currents(details) == {10: 2e-5, 12: 2e-5, 14: 2e-5, 16: 2e-5}
    details["pump"] = details["pump"][1:]
    with pytest.raises(ValueError, match="10"):
        bench.lock_currents(details)


def test_step_correction_figure_at_4ghz():
    fit = synthetic_fit()
    details = {"pump": [{"up": 5e-6, "dn": 4e-6, "icp": 4.5e-6}], "ring_step_c": 4.9}
    figures = bench.characterisation_figures(fit, details)
    # 3 ps against 2 ps at 4 GHz: 4.9 * (9 - 4) ps^2 * 16 GHz^2
    assert figures["ring_step_correction_4g_pct"] == pytest.approx(100 * 4.9 * 5e-24 * 16e18, rel=1e-3)
    assert figures["pump_mismatch_max_pct"] == pytest.approx(100 / 4.5, rel=1e-9)
