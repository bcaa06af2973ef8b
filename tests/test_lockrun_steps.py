import numpy as np
import pytest

from isetwin import lockrun

TREF = 4e-9


def run(shift=0.0, late_div=0.0, drop=None):
    """Edges of a lock run: reference from 1 ns, divided edges 20 ps late, a 250 ps ring clock."""
    ref = 1e-9 + TREF * np.arange(7)
    div = ref[1:] + 20e-12
    div = div + late_div * np.arange(div.size)
    clk = 1e-9 + 250e-12 * np.arange(1, 100) + shift * np.arange(1, 100) / 99
    edges = {"ref": ref, "div": div, "clk": clk}
    if drop:
        edges[drop] = edges[drop][:-2]
    return edges


def test_equal_runs_move_nothing():
    moved = lockrun.edges_moved(run(), run(), TREF, 20e-9)
    assert moved == {"ref_edge_s": 0.0, "div_edge_s": 0.0, "clk_edge_s": 0.0, "error_s": 0.0}


def test_shift_is_read_in_both_orders():
    a, b = run(), run(shift=1.5e-12, late_div=0.4e-12)
    for first, second in ((a, b), (b, a)):
        moved = lockrun.edges_moved(first, second, TREF, 20e-9)
        assert moved["clk_edge_s"] == pytest.approx(1.5e-12 * 75 / 99, rel=1e-6)
        # four divided edges before 20 ns, the last 1.2 ps late
        assert moved["div_edge_s"] == pytest.approx(1.2e-12, rel=1e-6)
        assert moved["error_s"] == pytest.approx(1.2e-12, rel=1e-6)
        assert moved["ref_edge_s"] == 0.0


def test_a_lost_edge_fails():
    with pytest.raises(ValueError, match="clk edges"):
        lockrun.edges_moved(run(), run(drop="clk"), TREF, 30e-9)
    with pytest.raises(ValueError, match="div edges"):
        lockrun.edges_moved(run(drop="div"), run(), TREF, 30e-9)
