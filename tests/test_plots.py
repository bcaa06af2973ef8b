import numpy as np
import pytest

from isetwin import plots
from waves import square


def test_settled_frequency_skips_the_first_cycle():
    # a first cycle 10 % short, then 2.5 GHz
    t = np.arange(0, 2.2e-9, 1e-12)
    clk = np.where(t < 0.5e-9, square(t, 360e-12, delay=0.14e-9), square(t, 400e-12, delay=0.1e-9))
    assert plots.settled_frequency(t, clk, 0.35) == pytest.approx(2.5e9, rel=1e-3)


def test_settled_frequency_needs_four_edges():
    t = np.arange(0, 0.9e-9, 1e-12)
    with pytest.raises(ValueError, match="3 rising edges, need 4"):
        plots.settled_frequency(t, square(t, 300e-12, delay=0.1e-9), 0.35)


def test_vco_folders_by_temperature(tmp_path):
    base = tmp_path / "isetwin.sim.vco/spec/vco"
    for name in ("tt_temp_-40", "tt_temp_125.0", "slow_temp_-40.0"):
        (base / name).mkdir(parents=True)
    (base / "tt_temp_25").write_text("not a run folder")
    folders = plots.vco_folders(tmp_path, "tt")
    assert sorted(folders) == [-40.0, 125.0]
    assert folders[125.0].name == "tt_temp_125.0"
    assert plots.vco_folders(tmp_path, "fast") == {}
