"""Synthetic waveforms and run folders for the tests of the bench scripts."""

import numpy as np

VDD = 0.7
RAMP = 20e-12


def wave(t, edges, start_high=False):
    """Trapezoid through VDD/2 at every time in edges, rising and falling in turn."""
    level = VDD if start_high else 0.0
    times, values = [t[0]], [level]
    for edge in edges:
        times += [edge - RAMP / 2, edge + RAMP / 2]
        values += [level, VDD - level]
        level = VDD - level
    return np.interp(t, times, values)


def write_table(path, columns):
    data = np.column_stack(list(columns.values()))
    np.savetxt(path, data, fmt="%.10e", header=" ".join(columns), comments="")


def run_main(main, folder, monkeypatch, capsys, **environment):
    """Figures printed by a bench script's main() over a run folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def timebase(stop, step=1e-12):
    return np.arange(0.0, stop, step)


def square(t, period, delay=0.0, duty=0.5, edge=10e-12, vdd=VDD):
    """Trapezoid clock, rising through vdd/2 at delay + k*period."""
    phase = np.mod(t - delay + edge / 2, period)
    high = duty * period
    v = np.clip(phase / edge, 0, 1)
    v = np.where(phase > high, np.clip(1 - (phase - high) / edge, 0, 1), v)
    return vdd * v


def pulses(t, rises, width):
    """One pulse of the given width at each rise time."""
    rises = np.sort(np.asarray(rises, dtype=float))
    return wave(t, np.column_stack([rises, rises + width]).ravel())
