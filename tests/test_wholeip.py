from pathlib import Path

import pytest

from benches import wholeip

TARGET = wholeip.TARGET_HZ


def corner(tmp_path):
    return wholeip.Corner("tt", 0.7, 1.0, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def fake_ring(monkeypatch, frequency, delay=-7e-12, short_bias=0.0, search=0.28):
    """Stand in for the ring runs: frequency(band, vctrl), with the short runs reading a bias."""
    calls = []

    def ring_point(corner, name, band, vctrl, stop, settle):
        calls.append((name, band, vctrl))
        long_run = stop > 3e-9
        f = frequency(band, vctrl) * (1 if long_run else 1 + short_bias)
        return f, delay if long_run else None, vctrl, 1.0

    monkeypatch.setattr(wholeip, "ring_point", ring_point)
    monkeypatch.setattr(wholeip, "bias_point", lambda corner, vctrl, icp: ({"xpump.vpre": search}, 0.5))
    monkeypatch.setattr(wholeip.characterise, "pump_table", lambda: {10: 2, 12: 3, 14: 3, 16: 4})
    return calls


def bands(band, vctrl):
    """Bands 8 % apart, 3.9 GHz/V at band 13, 3.74 GHz at 0.28 V in band 13."""
    return 3.74e9 * 1.08 ** (band - 13) * (1 + 3.9e9 / 3.74e9 * (vctrl - 0.28))


def test_band_just_below_the_target_and_vctrl_for_it(monkeypatch, tmp_path):
    calls = fake_ring(monkeypatch, bands)
    codes, cpu = wholeip.pick_codes(corner(tmp_path), log=lambda text: None)
    assert codes.band == 13
    assert bands(13, 0.28) < TARGET < bands(14, 0.28)
    assert bands(13, codes.vctrl) == pytest.approx(TARGET, rel=1e-5)
    assert codes.icp == 4
    assert codes.kvco == pytest.approx(3.9e9, rel=1e-3)
    assert codes.divider_delay == -7e-12
    # trials 8, 12, 14, 13 at the search point, then the fits
    assert [band for _, band, _ in calls[:4]] == [8, 12, 14, 13]
    assert cpu == pytest.approx(0.5 + len(calls))


def test_short_runs_reading_high_leave_the_long_run_in_charge(monkeypatch, tmp_path):
    fake_ring(monkeypatch, bands, short_bias=1e-3)
    codes, _ = wholeip.pick_codes(corner(tmp_path), log=lambda text: None)
    assert bands(13, codes.vctrl) == pytest.approx(TARGET, rel=1e-5)


def test_second_long_run_only_when_the_first_is_off(monkeypatch, tmp_path):
    # short runs that read true leave the first long run on the target
    calls = fake_ring(monkeypatch, bands)
    wholeip.pick_codes(corner(tmp_path), log=lambda text: None)
    assert [name for name, _, _ in calls if not name[-1].isdigit()] == ["fit"]
    calls = fake_ring(monkeypatch, bands, short_bias=1e-3)
    wholeip.pick_codes(corner(tmp_path), log=lambda text: None)
    assert [name for name, _, _ in calls if not name[-1].isdigit()] == ["fit", "fit_again"]


def test_top_band_and_bottom_band(monkeypatch, tmp_path):
    fake_ring(monkeypatch, lambda band, vctrl: 0.5 * bands(band, vctrl))
    assert wholeip.pick_codes(corner(tmp_path), log=lambda text: None)[0].band == 15
    fake_ring(monkeypatch, lambda band, vctrl: 3 * bands(band, vctrl))
    assert wholeip.pick_codes(corner(tmp_path), log=lambda text: None)[0].band == 0


def test_ring_that_does_not_tune_fails(monkeypatch, tmp_path):
    fake_ring(monkeypatch, lambda band, vctrl: bands(band, 0.28) * (1 - 0.5 * (vctrl - 0.28)))
    with pytest.raises(RuntimeError, match="does not rise"):
        wholeip.pick_codes(corner(tmp_path), log=lambda text: None)


def test_code_pins():
    lines = wholeip.code_lines("a", 13, 3)
    assert "Rband_a0 logic band_a0 1k" in lines
    assert "Rband_a1 0 band_a1 1k" in lines
    assert "Rband_a3 logic band_a3 1k" in lines
    assert "Rn_a0 logic n_a0 1k" in lines and "Rn_a1 logic n_a1 1k" in lines
    assert "Ricp_a1 logic icp_a1 1k" in lines and "Ricp_a2 0 icp_a2 1k" in lines
    assert wholeip.n_code(10) == [0, 0]
    assert wholeip.n_code(14) == [0, 1]
    with pytest.raises(ValueError):
        wholeip.n_code(9)


def test_stalled_start_is_run_again(monkeypatch, tmp_path):
    tried = []

    def run_ngspice(corner, name, text):
        tried.append(float(text))
        if len(tried) < 3:
            raise wholeip.StartFailure("no operating point", 2.0)
        return 5.0

    monkeypatch.setattr(wholeip, "run_ngspice", run_ngspice)
    cpu, vctrl = wholeip.run_started(corner(tmp_path), "run", lambda value: repr(value), 0.35)
    assert tried == pytest.approx([0.35, 0.3502, 0.3498])
    assert vctrl == pytest.approx(0.3498)
    assert cpu == 9.0
    assert "Vctrl nudged" in (tmp_path / "bench.log").read_text()


def test_start_that_never_gets_through(monkeypatch, tmp_path):
    def run_ngspice(corner, name, text):
        raise wholeip.StartFailure("no operating point", 1.0)

    monkeypatch.setattr(wholeip, "run_ngspice", run_ngspice)
    with pytest.raises(RuntimeError, match="no run gets through"):
        wholeip.run_started(corner(tmp_path), "run", repr, 0.35)


def test_start_shift_moves_only_loop_b_low_side():
    bias = {"vbn": 0.4}
    alike = " ".join(wholeip.start_in_lock(0.35, bias))
    assert "v(xip.xa.r0n)={vdd-0.3}" in alike and "v(xip.xb.r0n)={vdd-0.3}" in alike
    assert "v(xip.xa.r1p)" not in alike and "v(xip.xb.r1p)" not in alike
    shifted = " ".join(wholeip.start_in_lock(0.35, bias, b_shift=-0.0125))
    assert "v(xip.xb.r0n)={vdd-0.3-0.012500}" in shifted and "v(xip.xb.r2n)={vdd-0.3-0.012500}" in shifted
    assert "v(xip.xa.r0n)={vdd-0.3}" in shifted and "v(xip.xb.r0p)={vdd}" in shifted
    assert "+0.0" not in " ".join(wholeip.start_in_lock(0.35, bias, b_shift=0.0))
