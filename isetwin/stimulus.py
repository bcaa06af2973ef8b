"""Strike currents for the transistor benches."""

import numpy as np

TAU = 15e-12
RISE = 1e-12
STEP = 1e-12

# Decay tail kept, in time constants. The rest (e^-6, 0.25 %) is folded into the scale.
SPAN = 6


def strike_points(charge, start, tau=TAU, rise=RISE, step=STEP, span=SPAN):
    """Vertices of a piecewise-linear strike: linear rise, then an exponential decay.

    ngspice places a time point at every vertex of a PWL source, so between vertices the current is
    linear and the trapezoidal rule integrates it exactly, whatever the maximum step. The peak is
    scaled so that the vertices carry exactly the charge.
    """
    if charge == 0 or tau <= 0 or rise <= 0 or step <= 0 or start < 0:
        raise ValueError(f"bad strike: charge {charge:g}, start {start:g}, tau {tau:g}, rise {rise:g}, step {step:g}")
    tail = np.arange(0.0, span * tau + step / 2, step)
    times = np.concatenate(([start, start + rise], start + rise + tail[1:], [start + rise + tail[-1] + step]))
    shape = np.concatenate(([0.0, 1.0], np.exp(-tail[1:] / tau), [0.0]))
    area = float(np.trapezoid(shape, times))
    return times, shape * charge / area


def strike_pwl(charge, start, **shape):
    """The PWL argument list of a strike current source, for example `I1 a b pwl(...)`."""
    times, current = strike_points(charge, start, **shape)
    pairs = " ".join(f"{t:.6e} {i:.6e}" for t, i in zip(times, current))
    return f"pwl({'0 0 ' if start > 0 else ''}{pairs})"


def peak_current(charge, tau=TAU, rise=RISE):
    """Peak of a strike of this charge, near charge / (tau + rise / 2)."""
    _, current = strike_points(charge, 0.0, tau=tau, rise=rise)
    return float(np.max(np.abs(current)))
