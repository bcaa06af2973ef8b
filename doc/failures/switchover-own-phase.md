# Switchover at the loops' own phase

The switchover bench used to start loop B one ring stage (T/8, 31 ps) ahead of loop A. Two loops
locked to one reference sit within a few ps of each other, so the bench now starts both rings from
the same held stages, and their rising edges come out together (B's lag 0.000 ps before the fault,
slow). With B at A's phase the ring strike at r1p's null misses the 3-period row at slow.

## Figures

Switchover bench at slow, schematic, 2 ps step, faults from 1.7 ns on. The lag is B's rising edges
behind A's over the 0.5 ns before the fault. The spread runs of this first run started B at a shift
from a linear slope and landed at -5.20 and +3.65 ps against an aim of 4.2 ps either way, so the
bench now aims them from two clean probes, one on each side. The earlier bench (B a stage ahead,
faults from 2.1 ns) is given for the same cases.

| case | B's lag (ps) | periods | half-periods (%) | B a stage ahead: periods |
|---|---|---|---|---|
| strike_peak_down | 0.0 | 2.774 | 46.8 to 53.1 | 2.653 |
| strike_peak_up | 0.0 | 2.296 | 45.6 to 53.6 | 2.653 |
| strike_null_down | 0.0 | **3.049** | 46.6 to 53.6 | 2.405 |
| strike_null_up | 0.0 | 2.526 | 46.9 to 53.1 | 2.405 |
| strike_null_up_r1n | 0.0 | **3.049** | 46.6 to 53.6 | 2.405 |
| flip86 | 0.0 | **3.063** | 46.6 to 53.5 | 3.534 (2.725 ns) |
| flip86_ahead | -5.20 | **3.042** | 46.6 to 53.5 | |
| flip86_behind | +3.65 | **3.078** | 46.6 to 53.5 | |
| flip12 | 0.0 | 2.802 | 46.5 to 53.5 | 3.284 (2.7875 ns) |
| flip12_ahead | -5.20 | 2.781 | 46.5 to 53.5 | |
| flip12_behind | +3.65 | 2.817 | 46.5 to 53.5 | |

In all of them the clock detector or pulse detector flags A 56 to 66 ps after a strike and 212 ps
after a flip. For the strikes, sel rises 281 to 287 ps after B's first edge behind the flag, at either
phase of B, and at the loops' own phase that edge comes 30 ps later than with B a stage ahead. In
the two null strikes that miss, the first output rising edge after sel (2.09 periods) is not yet
within 10 ps of B's, and the next one is, at 3.05 periods. strike_null_up, sampled on the same edge
with pol 1 instead of 0, lines up at 2.53 periods.

The flips' half-periods stay under 54 % at the loops' own phase and at the spread, against 89.0 %
with B a stage ahead.

The earlier start is not the cause. The same two strikes at the loops' own phase with the old start
(flags cleared until 1.6 ns, arm at 1.7 ns, the strike one ring period later at the same phase of
r1p) gave 3.047 and 2.774 periods with the same half-periods (slow, schematic).

At tt and fast the loops' own phase helps. The bench at tt and fast (schematic, same start) gave the
figures below. Its last two runs at each corner were run from the bench's own decks after the bench,
run with one worker, reached its time-out. At tt the worse flip phase is the second one, so the
worst phases differ between corners.

| case | tt: periods, half-periods (%) | fast: periods, half-periods (%) |
|---|---|---|
| strike_peak_down | 2.586, 48.8 to 51.1 | 2.449, 49.5 to 50.4 |
| strike_peak_up | 2.102, 47.9 to 51.7 | 1.962, 49.3 to 50.8 |
| strike_null_down | 1.853, 48.5 to 51.7 | 1.713, 49.3 to 50.8 |
| strike_null_up | 1.378, 46.9 to 51.1 | 1.713, 49.3 to 50.8 |
| strike_null_up_r1n | 1.853, 48.5 to 51.7 | 1.713, 49.3 to 50.8 |
| flip86 | 1.902, 48.5 to 51.7 | 1.772, 49.3 to 50.8 |
| flip86_ahead (B -0.29 / -1.50 ps) | 1.901, 48.5 to 51.7 | 1.767, 49.2 to 50.7 |
| flip86_behind (B +0.31 / +1.47 ps) | 1.903, 48.5 to 51.7 | 1.778, 49.3 to 50.8 |
| flip12 | 2.635, 48.1 to 51.7 | 1.515, 49.3 to 50.8 |

At the loops' own phase the output through A already lines up with B, so a flip's figure is set by
the first output edge after sel moves (flip86 at slow: aligned 0.06 periods, sel 3.06). A strike
moves A's edges, and there the alignment with B sets it (strike_null_down at slow: aligned 3.05, sel
2.09).

## Open

The strike row is missed at slow by 0.05 periods. The handover's latency from the flag is the
window, the request latch and the wait for a sample on C, and the rising-edge count adds up to half
a period on top. No fix was tried in the selector here. The switchover bench now runs the slow
corner at the loops' own phase and at the spread of their static phase either way, and the figures
above are the first such run.
