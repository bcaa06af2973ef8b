"""Loop clocks for the mux bench: a ring recorded at the corner and replayed through the loop's d2s."""

import numpy as np

from isetwin.measure import crossings

HARMONICS = 11
PERIODS = 4

# loads of a loop's clock outside the selector and clkmux: the divider and the loop's own clock
# detector. The detector's delayed input is the replayed ring itself, which is the ring one period
# later, as the delay line gives it in lock, and its flag is held clear.
LOADS = """\
Rrst_{loop} rst_{loop} 0 1k
Xtspc_{loop} clk_{loop} rst_{loop} half_{loop} halfb_{loop} vdd 0 tspc
Xdet_{loop} clk_{loop} rp_{loop} rn_{loop} vbn vbp band0 band1 band2 band3 0 clr ckf_det_{loop} vdd 0 clkdet"""


def bias_lines(vctrl, band):
    """Ring bias and band of the clock detectors' width filter, shared by both loops."""
    lines = [f"Vctrl vctrls 0 {vctrl}", "Rctrl vctrls vctrl 100", "Cctrl vctrl 0 {0.3p*cscale}",
             "Rclr vdd clr 1k", "Xbias vctrl vbn vbp vdd 0 vcobias"]
    for bit in range(4):
        lines.append(f"Rb{bit} {'vdd' if (band >> bit) & 1 else '0'} band{bit} 1k")
    return lines


def ring_wave(t, p, n, start, periods=PERIODS, harmonics=HARMONICS):
    """Period and Fourier terms of both ring outputs over whole periods after start.

    The terms are taken at multiples of the ring frequency only, so a window of whole periods
    gives them without leakage.
    """
    t, p, n = (np.asarray(x, dtype=float) for x in (t, p, n))
    edges = crossings(t, p - n, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < periods + 1:
        raise ValueError(f"{max(edges.size - 1, 0)} ring periods after {start:.3g} s, need {periods}")
    first, last = edges[0], edges[periods]
    period = (last - first) / periods
    samples = 64 * periods * harmonics
    grid = first + np.arange(samples) * (last - first) / samples
    wave = {"period": period, "start": first}
    for name, values in (("p", p), ("n", n)):
        spectrum = np.fft.rfft(np.interp(grid, t, values)) / samples
        terms = spectrum[periods * np.arange(harmonics + 1)]
        wave[name] = (terms[0].real, 2 * terms[1:].real, -2 * terms[1:].imag)
    return wave


def ring_value(wave, name, t, offset=0.0):
    """The replayed ring output at times t, with the ring late by offset."""
    dc, cosines, sines = wave[name]
    phase = 2 * np.pi * (np.asarray(t, dtype=float) - wave["start"] - offset) / wave["period"]
    k = np.arange(1, cosines.size + 1)
    angles = np.multiply.outer(phase, k)
    return dc + np.cos(angles) @ cosines + np.sin(angles) @ sines


def expression(wave, name, offset):
    """ngspice expression of ring_value, with offset a number or an expression of time."""
    dc, cosines, sines = wave[name]
    phase = f"(time-{wave['start']:.6e}-({offset}))*{2 * np.pi / wave['period']:.10e}"
    terms = [f"{dc:.6f}"]
    for k, (a, b) in enumerate(zip(cosines, sines), start=1):
        terms.append(f"{a:+.6e}*cos({k}*{phase}){b:+.6e}*sin({k}*{phase})")
    return "\n+ ".join(terms)


def offset_expression(points):
    """Offset of a loop's ring over time, straight between (time, offset) points and held beyond."""
    if not points:
        raise ValueError("no offset points")
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("offset points must rise in time")
    if len(points) == 1:
        return f"{points[0][1]:.6e}"
    pairs = ", ".join(f"{time:.6e}, {offset:.6e}" for time, offset in points)
    return f"pwl(time, {pairs})"


def loop_lines(loop, wave, points):
    """A loop's ring outputs, its d2s and the other loads of its clocks."""
    offset = offset_expression(points)
    return [
        f"Brp_{loop} rp_{loop} 0 V = {expression(wave, 'p', offset)}",
        f"Brn_{loop} rn_{loop} 0 V = {expression(wave, 'n', offset)}",
        f"Xd2s_{loop} rp_{loop} rn_{loop} clk_{loop} clkb_{loop} vdd 0 d2s",
        LOADS.format(loop=loop),
    ]
