"""Strike timings, flags and recovery checks of the detector bench."""

import re
from dataclasses import dataclass

import numpy as np

from isetwin.measure import crossings

# Strikes below this charge must leave the detectors quiet, larger ones must be flagged.
SMALL = 1e-15


@dataclass(frozen=True)
class Strike:
    charge: float
    sign: int
    fraction: float

    @property
    def small(self):
        return self.charge < SMALL


def strike_plan(charge, count, signs=(1, -1)):
    """count timings spread evenly over one ring period, each in every polarity in turn.

    A strike leaves the sensor's mean a little off for a few periods, one way for a pull-down
    (sign +1) and the other way for a pull-up, so alternating them keeps that from building up.
    """
    if count < 1:
        raise ValueError(f"{count} timings")
    return [Strike(charge, sign, index / count) for index in range(count) for sign in signs]


def struck_times(log_text, count):
    """Strike times the control block printed as strike_K = TIME, in order of K."""
    found = {int(k): float(value) for k, value in re.findall(r"^strike_(\d+)\s*=\s*(\S+)", log_text, re.M)}
    if sorted(found) != list(range(count)):
        raise ValueError(f"the log gives strikes {sorted(found)}, expected 0 to {count - 1}")
    times = np.array([found[k] for k in range(count)])
    if np.any(np.diff(times) <= 0):
        raise ValueError("strike times are not in order")
    return times


def ring_edges(t, p, n):
    """Times where p rises through n."""
    return crossings(t, np.asarray(p, dtype=float) - np.asarray(n, dtype=float), 0.0, "rise")


def ring_period(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} ring edges from {start:.4g} to {stop:.4g} s, need 3")
    return float(np.median(np.diff(inside)))


def timing_fractions(edges, onsets, period):
    """Each onset's delay after the ring edge before it, in ring periods."""
    onsets = np.asarray(onsets, dtype=float)
    index = np.searchsorted(edges, onsets, side="right") - 1
    if np.any(index < 0):
        raise ValueError("a strike lands before the first ring edge")
    fractions = (onsets - edges[index]) / period
    if np.any(fractions > 1.1):
        raise ValueError("a strike lands over a period after the last ring edge")
    return fractions


def largest_gap(fractions):
    """Widest gap between neighbouring timings around the period, in periods."""
    ordered = np.sort(np.mod(np.asarray(fractions, dtype=float), 1.0))
    if ordered.size == 0:
        raise ValueError("no timings")
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 1.0))))


def flag_delays(t, flag, level, onsets, window):
    """Delay from each onset to the flag's first rise within window, nan where it stays low."""
    rises = crossings(t, flag, level, "rise")
    delays = []
    for onset in onsets:
        if np.interp(onset, t, flag) >= level:
            raise ValueError(f"the flag is already high at the strike at {onset:.4g} s")
        later = rises[(rises > onset) & (rises <= onset + window)]
        delays.append(later[0] - onset if later.size else np.nan)
    return np.array(delays)


def mean_over(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples from {start:.4g} to {stop:.4g} s")
    ti, vi = t[inside], v[inside]
    return float(np.sum(0.5 * (vi[1:] + vi[:-1]) * np.diff(ti)) / (ti[-1] - ti[0]))


def charge_between(t, current, start, stop):
    """Charge of current from start to stop, summed over the simulator's own time points."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples from {start:.4g} to {stop:.4g} s")
    ti, ci = t[inside], current[inside]
    return float(np.sum(0.5 * (ci[1:] + ci[:-1]) * np.diff(ti)))


def residuals(t, v, onsets, period, baseline):
    """Mean of v over the period before each onset, less the settled clean baseline."""
    return np.array([mean_over(t, v, onset - period, onset) - baseline for onset in onsets])


def highest_between(t, v, starts, stops):
    """Highest level of v in each span, for a flag that must stay low."""
    return np.array([np.max(np.interp(np.linspace(a, b, 64), t, v)) for a, b in zip(starts, stops)])


def releases_before(t, clear, level, onsets):
    """Last release of the clear (a fall through level) before each onset."""
    falls = crossings(t, clear, level, "fall")
    index = np.searchsorted(falls, onsets) - 1
    if np.any(index < 0):
        raise ValueError("a strike comes before any clear is released")
    released = falls[index]
    if np.unique(released).size != released.size:
        raise ValueError("two strikes share one clear")
    return released


def strike_figures(strikes, delays):
    """Misses and slowest flags of the large strikes by polarity, and flags raised by small ones."""
    if len(strikes) != len(delays):
        raise ValueError(f"{len(strikes)} strikes against {len(delays)} delays")
    figures = {"strike_up_missed": 0, "strike_down_missed": 0,
               "strike_up_delay_max_ps": 0.0, "strike_down_delay_max_ps": 0.0,
               "small_strike_flags": 0}
    for strike, delay in zip(strikes, delays):
        if strike.small:
            figures["small_strike_flags"] += int(np.isfinite(delay))
            continue
        way = "down" if strike.sign > 0 else "up"
        if np.isfinite(delay):
            slowest = f"strike_{way}_delay_max_ps"
            figures[slowest] = max(figures[slowest], delay * 1e12)
        else:
            figures[f"strike_{way}_missed"] += 1
    return figures
