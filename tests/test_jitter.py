import math
import shutil
import subprocess

import numpy as np
import pytest

from isetwin import jitter, model

PERIOD = 250e-12


# impulse sensitivity

def test_kick_source_carries_the_charge():
    text = jitter.kick_source([1e-9, 2e-9], 0.1e-15)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(0.2e-15, rel=1e-9)


def test_kicks_cover_the_cycle():
    times = np.array(jitter.kick_times(1e-9, PERIOD, 24))
    phases = ((times - 1e-9) / PERIOD) % 1
    assert phases.max() - phases.min() > 0.9
    assert np.all(np.diff(times) > 2 * PERIOD)


def synthetic_kicks(steps):
    """Edges every half period, delayed by the sum of the steps so far (a step in radians)."""
    times = jitter.kick_times(1e-9, PERIOD, len(steps))
    edges = np.arange(0.5e-9, times[-1] + 4 * PERIOD, PERIOD / 2)
    delay = np.zeros_like(edges)
    for time, step in zip(times, steps):
        delay[edges > time + 5e-12] -= step / (2 * math.pi) * PERIOD
    return edges, delay, times


def test_phase_steps_recovered_with_sign():
    steps = np.array([0.02, -0.01, 0.005, 0.0, -0.03])
    edges, delay, times = synthetic_kicks(steps)
    found = jitter.phase_steps(edges, delay, times, PERIOD)
    assert found == pytest.approx(steps, abs=1e-9)
    # an advanced ring has its edges earlier
    edges, delay, times = synthetic_kicks([0.05])
    assert jitter.phase_steps(edges, delay, times, PERIOD)[0] > 0
    assert np.all(delay[edges > times[0] + PERIOD] < 0)


def test_phase_steps_need_settled_edges():
    edges, delay, times = synthetic_kicks([0.01, 0.01])
    short = edges < times[1] + 0.5 * PERIOD
    with pytest.raises(ValueError, match="kick 1"):
        jitter.phase_steps(edges[short], delay[short], times, PERIOD)


def test_edge_shifts_pair_in_order():
    reference = np.arange(10) * 1e-10
    edges, shifts = jitter.edge_shifts(reference, reference + 2e-12)
    assert shifts == pytest.approx(np.full(10, 2e-12))
    with pytest.raises(ValueError):
        jitter.edge_shifts(reference[:2], reference[:2])


def test_cycle_phase_and_periodic_interpolation():
    rises = np.arange(0, 2e-9, PERIOD)
    assert jitter.cycle_phase([1.0e-9 + 0.25 * PERIOD], rises, PERIOD) == pytest.approx([0.25])
    with pytest.raises(ValueError):
        jitter.cycle_phase([-1e-12], rises, PERIOD)
    phases = np.array([0.1, 0.5, 0.9])
    values = np.array([1.0, 3.0, 2.0])
    # 0.0 lies between 0.9 (value 2) and 1.1 (value 1)
    assert jitter.periodic_interpolate(phases, values, [0.0])[0] == pytest.approx(1.5)
    assert jitter.periodic_interpolate(phases[::-1], values[::-1], [0.3])[0] == pytest.approx(2.0)


def test_node_lag_and_shifted_sensitivity():
    reference = np.arange(0, 3e-9, PERIOD)
    assert jitter.node_lag(reference + PERIOD / 8, reference, PERIOD) == pytest.approx(0.125)
    # lags of 0.02 and 0.99 cycles average to 0.005, not to one half
    jittered = reference + np.where(np.arange(reference.size) % 2, -0.01, 0.02) * PERIOD
    assert jitter.node_lag(jittered, reference, PERIOD) == pytest.approx(0.005, abs=1e-4)
    phases = np.arange(8) / 8
    sensitivity = np.sin(2 * math.pi * phases)
    found = jitter.node_sensitivities(phases, sensitivity, {"a": 0.0, "b": 0.25}, [0.25, 0.5])
    assert found["a"] == pytest.approx([1.0, 0.0], abs=1e-12)
    # b is a quarter cycle late, so at 0.25 it is where a was at 0.0
    assert found["b"] == pytest.approx([0.0, 1.0], abs=1e-12)


def test_weighted_phase_noise_known_answer():
    f = np.array([1e6, 1e7])
    flicker = np.array([1e-9, 1e-11])
    found = jitter.weighted_phase_noise(f, [2e6, 4e6], flicker)
    assert found == pytest.approx(3e6 / (2 * math.pi * f) ** 2 + flicker)


def run_weighted_sum(tmp_path, gains, body):
    """.noise of the weighted sum of the currents in Vha and Vhb over a small circuit."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the weighted-sum check"
    chain, output = jitter.weighted_sum(["a", "b"])
    deck = (f"* weighted sum\n.param ga={gains[0]} gb={gains[1]}\nVin in 0 0 ac 1\n"
            f"Vha a 0 0.3\nVhb b 0 0.3\n{body}\n{chain}.control\nset filetype=ascii\n"
            f"noise v({output}) vin dec 1 1e6 1e7 1\nsetplot noise1\nwrite sum.raw\necho run_done\n.endc\n.end\n")
    (tmp_path / "sum.sp").write_text(deck)
    run = subprocess.run([ngspice, "-b", "sum.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "run_done" in run.stdout, run.stdout[-2000:] + run.stderr[-2000:]
    _, devices, _ = jitter.read_noise(tmp_path / "sum.raw")
    return devices


def test_weighted_sum_keeps_correlation(tmp_path):
    k_t4 = 4 * 1.380649e-23 * 300.15
    # one resistor's current copied into both nodes: fully correlated, equal shares
    shared = "Rn q 0 1k\nVq q 0 0\nFa a 0 Vq 1\nFb b 0 Vq 1"
    # opposite sensitivities cancel
    devices = run_weighted_sum(tmp_path, (1, -1), shared)
    assert devices["rn"][0] ** 2 < 1e-6 * k_t4 / 1e3
    # equal sensitivities add in amplitude, four times one share's power
    devices = run_weighted_sum(tmp_path, (1, 1), shared)
    assert devices["rn"][0] ** 2 == pytest.approx(4 * k_t4 / 1e3, rel=1e-3)
    # independent currents add in power whatever the signs
    apart = "Ra a 0 1k\nRb b 0 2k"
    devices = run_weighted_sum(tmp_path, (3, -1), apart)
    total = devices["ra"][0] ** 2 + devices["rb"][0] ** 2
    assert total == pytest.approx(k_t4 * (9 / 1e3 + 1 / 2e3), rel=1e-3)


# noise files

def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xr0.nin1", "onoise_n.xr0.nin1_id", "onoise_n.xbias.noa",
         "onoise_spectrum"]


def test_read_noise_by_device(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, [[1e6, 2e-9, 3e-12, 3e-12, 4e-12, 5e-12], [1e7, 1e-9, 3e-12, 3e-12, 1e-12, 5e-12]]))
    frequency, devices, gain = jitter.read_noise(path)
    assert frequency == pytest.approx([1e6, 1e7])
    assert sorted(devices) == ["n.xbias.noa", "n.xr0.nin1"]
    assert gain == pytest.approx([2.5e-3, 5e-3])
    power = jitter.group_power(devices, jitter.RING_GROUPS)
    assert power["ring cells"] == pytest.approx([9e-24, 9e-24])
    assert power["ring bias"] == pytest.approx([16e-24, 1e-24])


def test_read_noise_garbled(tmp_path):
    path = tmp_path / "noise.raw"
    text = raw_text(NAMES, [[1e6, 2e-9, 3e-12, 3e-12, 4e-12, 5e-12]])
    path.write_text(text.replace("\t4.000000e-12\n", "\n"))
    with pytest.raises(ValueError, match="numbers"):
        jitter.read_noise(path)
    path.write_text("not a raw file\n")
    with pytest.raises(ValueError):
        jitter.read_noise(path)
    with pytest.raises(ValueError, match="no such"):
        jitter.read_noise(tmp_path / "none.raw")


# phase noise of each source

def test_ring_phase_noise_white_and_flicker():
    f = np.array([1e6, 1e7])
    gamma = np.array([1e14, -1e14])
    white = np.array([1e-23, 1e-23])
    # white only: nodes * mean(gamma^2 S) / (2 pi f)^2
    flat = jitter.ring_phase_noise(f, gamma, white, np.tile(white[:, None], (1, 2)), nodes=8)
    assert flat == pytest.approx(8 * 1e28 * 1e-23 / (2 * math.pi * f) ** 2)
    # an excess that follows gamma's sign pattern cancels through the mean, one that does not adds
    excess = np.array([[4e-23, 4e-23], [4e-23, 4e-23]])
    both = jitter.ring_phase_noise(f, gamma, white, white[:, None] + excess, nodes=8)
    assert both == pytest.approx(flat)
    one_sided = jitter.ring_phase_noise(f, np.array([1e14, 1e14]), white, white[:, None] + excess, nodes=8)
    assert one_sided == pytest.approx(flat + 8 * (1e14 * math.sqrt(4e-23)) ** 2 / (2 * math.pi * f) ** 2)


def test_resistor_noise_on_vctrl():
    loop = model.Loop(icp=20e-6, kvco=4e9, n=16)
    low = jitter.resistor_vctrl_density(loop, [1e3], 25)[0]
    k_t = jitter.BOLTZMANN * 298.15
    assert low == pytest.approx(4 * k_t * 10e3 * (12 / 12.3) ** 2, rel=1e-3)
    assert jitter.resistor_vctrl_density(loop, [1e9], 25)[0] < 0.01 * low


def test_vctrl_noise_through_kvco():
    assert jitter.vctrl_phase_noise([1e6], [1e-16], 4e9)[0] == pytest.approx(1e-16 * 16e6)


def test_pump_noise_at_the_input():
    assert jitter.pump_input_phase_noise(1e-23, 0.01, 20e-6) == pytest.approx(1e-25 * (2 * math.pi / 20e-6) ** 2)
    with pytest.raises(ValueError):
        jitter.pump_input_phase_noise(1e-23, 1.5, 20e-6)


def test_loop_shapes_high_and_low_pass():
    loop = model.Loop(icp=20e-6, kvco=4e9, n=16)
    high, low = jitter.loop_shapes(loop, np.array([1e4, 1e9]))
    assert high[0] < 1e-3 and high[1] == pytest.approx(1, abs=0.01)
    assert low[0] == pytest.approx(16 ** 2, rel=1e-3) and low[1] < 1e-2


def test_rms_jitter_of_flat_noise():
    f = np.geomspace(1e5, 1e9, 50)
    level = 1e-12
    expected = math.sqrt(level * (125e6 - 1e6)) / (2 * math.pi * 4e9)
    assert jitter.rms_jitter(f, np.full_like(f, level), 4e9) == pytest.approx(expected, rel=1e-3)
    assert jitter.rms_jitter(f, np.full_like(f, 4 * level), 4e9) == pytest.approx(2 * expected, rel=1e-3)
    with pytest.raises(ValueError, match="cover"):
        jitter.rms_jitter(np.geomspace(1e7, 1e9, 10), np.ones(10), 4e9)


class FailingSpice:
    """Fails from the first `fails` starting states, then runs."""

    def __init__(self, fails):
        self.fails = fails
        self.starts = []

    def run(self, name, body):
        self.starts.append(body)
        if len(self.starts) <= self.fails:
            raise RuntimeError(f"{name}: Transient op failed")
        return "run_done"


def test_run_from_any_start_retries_then_fails():
    spice = FailingSpice(2)
    assert jitter.run_from_any_start(spice, "isf", lambda start: f"start {start}") == "run_done"
    assert spice.starts == ["start 0", "start 1", "start 2"]
    with pytest.raises(RuntimeError, match="no starting state"):
        jitter.run_from_any_start(FailingSpice(99), "isf", lambda start: f"start {start}")
