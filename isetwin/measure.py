"""Waveform measurements for the ISETWIN benches."""

from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")


def read_table(path, need=()):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names} (wr_singlescale not set?)")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {fields}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: nan or inf in the data")

    missing = [name for name in need if name not in names]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}, have {names}")
    return {name: data[:, column] for column, name in enumerate(names)}


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("nan or inf in the waveform")
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    return t, v


def _nearest(edges, others):
    """Index into sorted others of the entry nearest each of edges."""
    if others.size == 1:
        return np.zeros(edges.size, dtype=int)
    right = np.clip(np.searchsorted(others, edges), 1, others.size - 1)
    left = right - 1
    later = np.abs(others[right] - edges) < np.abs(others[left] - edges)
    return np.where(later, right, left)


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _trace(t, v)
    before, after = v[:-1], v[1:]

    # A sample that sits exactly on the level counts once, at that sample.
    found = []
    if edge in ("rise", "both"):
        found.append(np.flatnonzero((before < level) & (after >= level)))
    if edge in ("fall", "both"):
        found.append(np.flatnonzero((before >= level) & (after < level)))
    index = np.sort(np.concatenate(found))

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(t, v, level, edge="rise"):
    return np.diff(crossings(t, v, level, edge))


def half_periods(t, v, level):
    return np.diff(crossings(t, v, level, "both"))


def frequency(t, v, level, start=0.0):
    """Mean frequency over the whole periods after start, in Hz."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    count = edges.size - 1
    if count < 2:
        raise ValueError(f"{max(count, 0)} whole periods after {start:g} s, need 2")
    return count / (edges[-1] - edges[0])


def phase_errors(t, ref, fb, level, stop=None):
    """Feedback minus reference rising-edge time for every reference edge from the first pair on.

    Every reference edge after the first paired one must have its own feedback edge within half
    a reference period, except a last edge whose half period runs past the end of the data, and
    every feedback edge in that span must belong to one. With stop (the deck's stop time) the
    data must reach it and the last compared edge must lie within one reference period of it.
    """
    t, _ = _trace(t, ref)
    ref_edges = crossings(t, ref, level, "rise")
    fb_edges = crossings(t, fb, level, "rise")
    if ref_edges.size < 2:
        raise ValueError(f"{ref_edges.size} reference edges, need 2 to know its period")
    if fb_edges.size == 0:
        raise ValueError("no feedback edge")
    period = float(np.median(np.diff(ref_edges)))
    window = 0.5 * period

    nearest = _nearest(ref_edges, fb_edges)
    errors = fb_edges[nearest] - ref_edges
    paired = np.abs(errors) < window
    if not np.any(paired):
        raise ValueError("no feedback edge within half a reference period of any reference edge")

    # start-up edges ahead of the first pair are left out, none after it
    first = int(np.argmax(paired))
    due = (np.arange(ref_edges.size) >= first) & (ref_edges + window <= t[-1])
    lost = ref_edges[due & ~paired]
    if lost.size:
        raise ValueError(
            f"{lost.size} reference edges from {lost[0] * 1e9:.3f} ns on have no feedback edge"
        )
    compared = np.flatnonzero(paired)

    # an extra or doubled feedback edge would pair with nothing
    span = (fb_edges > ref_edges[compared[0]] - window) & (fb_edges < ref_edges[compared[-1]] + window)
    if np.count_nonzero(span) != compared.size:
        raise ValueError(
            f"{np.count_nonzero(span)} feedback edges against {compared.size} reference edges"
        )

    if stop is not None:
        if t[-1] < stop - 1e-3 * period:
            raise ValueError(f"run ended at {t[-1]:.4g} s, before its stop at {stop:.4g} s")
        if stop - ref_edges[compared[-1]] > period:
            raise ValueError(
                f"last compared edge at {ref_edges[compared[-1]]:.4g} s, over a reference period "
                f"before the stop at {stop:.4g} s"
            )
    return ref_edges[compared], errors[compared]


def switchover_periods(t, out, healthy, t_fault, period, level, tolerance, settle=2):
    """Output periods from t_fault to the first output edge after which out tracks healthy.

    From that edge to the end every output rising edge must lie within tolerance of a
    healthy rising edge and every healthy edge up to the end of the data must have its output
    edge, over at least `settle` output edges. healthy must already carry the path delay.
    """
    if period <= 0 or tolerance <= 0:
        raise ValueError("period and tolerance must be positive")
    t, _ = _trace(t, out)
    out_edges = crossings(t, out, level, "rise")
    healthy_edges = crossings(t, healthy, level, "rise")
    out_edges = out_edges[out_edges >= t_fault]
    if out_edges.size == 0 or healthy_edges.size == 0:
        raise ValueError("no output or healthy edge after the fault")

    def matched(edges, others):
        return np.abs(others[_nearest(edges, others)] - edges) <= tolerance

    out_ok = matched(out_edges, healthy_edges)

    # Every healthy edge up to the end of the data needs its output edge, so an output that
    # stops after the handover never settles.
    inside = (healthy_edges >= t_fault) & (healthy_edges <= t[-1] - tolerance)
    orphans = healthy_edges[inside][~matched(healthy_edges[inside], out_edges)]

    bad = np.flatnonzero(~out_ok)
    first = 0 if bad.size == 0 else bad[-1] + 1
    if orphans.size:
        first = max(first, int(np.searchsorted(out_edges, orphans[-1])))
    if out_edges.size - first < settle:
        raise ValueError("output never settles onto the healthy clock")
    return (out_edges[first] - t_fault) / period


def open_span(edges, stop, period):
    """Time from the last edge to the stop, which must be at most half a period."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no output edge")
    span = max(stop - edges[-1], 0.0)
    if span > period / 2:
        raise ValueError(
            f"output stopped: its last edge at {edges[-1]:.4g} s is {span * 1e12:.1f} ps before "
            f"the stop at {stop:.4g} s, over half a period"
        )
    return span


def mean_period(edges, start, stop, least=2):
    """Mean period of the rising edges from the first at or after start to the last at or before stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    count = inside.size - 1
    if count < least:
        raise ValueError(
            f"{max(count, 0)} whole periods between {start:.4g} and {stop:.4g} s, need {least}"
        )
    return (inside[-1] - inside[0]) / count


def cycle_period(edges, reference_edges):
    """Mean period of edges over whole reference cycles, the first to the last reference edge.

    Each end takes the clock edge nearest its reference edge, so the mean is off only by the
    change of the clock's phase against the reference over the span.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < 2:
        raise ValueError("need two reference edges for a whole cycle")
    if edges.size < 2:
        raise ValueError("fewer than two clock edges")
    ends = reference_edges[[0, -1]]
    if ends[0] < edges[0] or ends[1] > edges[-1]:
        raise ValueError("the clock's edges do not cover the reference cycles")
    first, last = _nearest(ends, edges)
    if last <= first:
        raise ValueError("no whole clock period within the reference cycles")
    return (edges[last] - edges[first]) / (last - first)


def period_error(measured, expected, tolerance, what="output"):
    """Relative error of a measured period, which must lie within tolerance."""
    if expected <= 0 or tolerance <= 0:
        raise ValueError("expected period and tolerance must be positive")
    if not np.isfinite(measured):
        raise ValueError(f"{what} period is not a number")
    error = measured / expected - 1
    if abs(error) > tolerance:
        raise ValueError(
            f"{what} period {measured * 1e12:.2f} ps is {100 * error:+.2f} % off "
            f"{expected * 1e12:.2f} ps, over the {100 * tolerance:g} % allowed"
        )
    return error


def paired_skew(first, second, window):
    """second minus first for edges paired within window, every edge of both paired once."""
    first = np.sort(np.asarray(first, dtype=float))
    second = np.sort(np.asarray(second, dtype=float))
    if first.size == 0 or second.size == 0:
        raise ValueError("no edge to pair")
    if first.size != second.size:
        raise ValueError(f"{first.size} edges against {second.size}")
    partner = _nearest(first, second)
    if np.unique(partner).size != partner.size:
        raise ValueError("two edges share one partner")
    skew = second[partner] - first
    if np.any(np.abs(skew) >= window):
        late = first[np.abs(skew) >= window][0]
        raise ValueError(f"edge at {late:.4g} s has no partner within {window * 1e12:.0f} ps")
    return skew


def band_overlap(bands):
    """Lowest f_min, highest f_max and least adjacent-band overlap in % of the narrower span."""
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 2:
        raise ValueError("need at least two (f_min, f_max) pairs")
    if not np.all(np.isfinite(bands)):
        raise ValueError("nan or inf in the band table")
    f_min, f_max = bands[:, 0], bands[:, 1]
    if np.any(f_max <= f_min):
        raise ValueError("a band with f_max not above f_min")

    # A table that does not rise with code would read as a huge overlap, so refuse it.
    centre = 0.5 * (f_min + f_max)
    if np.any(np.diff(centre) <= 0):
        raise ValueError("bands do not rise with code")

    span = f_max - f_min
    narrower = np.minimum(span[:-1], span[1:])
    overlap = 100.0 * (f_max[:-1] - f_min[1:]) / narrower
    return float(f_min.min()), float(f_max.max()), float(overlap.min())


def cycle_counts(clock_edges, divided_edges):
    """Clock edges in each divided cycle, from one divided edge (excluded) to the next (included)."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    divided_edges = np.asarray(divided_edges, dtype=float)
    if divided_edges.ndim != 1 or divided_edges.size < 2:
        raise ValueError("need at least two divided edges")
    if np.any(np.diff(divided_edges) <= 0):
        raise ValueError("divided edges are not in order")
    if clock_edges.size == 0 or clock_edges[-1] < divided_edges[-1]:
        raise ValueError("clock edges end before the last divided edge")
    counts = np.searchsorted(clock_edges, divided_edges, side="right")
    return np.diff(counts)


def tone_amplitude(t, v, frequency):
    """Peak amplitude of the tone at frequency, fitted with an offset and a linear drift."""
    t, v = _trace(t, v)
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    span = t[-1] - t[0]
    whole = np.floor(span * frequency + 1e-6)
    if whole < 1:
        raise ValueError(f"{span:g} s holds no whole period of {frequency:g} Hz")
    inside = t <= t[0] + whole / frequency + 1e-15
    t, v = t[inside], v[inside]

    # least squares suits the simulator's uneven time steps
    x = t - t[0]
    phase = 2 * np.pi * frequency * x
    basis = np.column_stack([np.ones_like(x), x / span, np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, v, rcond=None)[0]
    return float(np.hypot(coefficients[2], coefficients[3]))
