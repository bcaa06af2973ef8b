# Pulse detector: threshold too close to the locked pulse

The pulse detector flagged an UP or DN pulse wider than two copies of the PFD reset path. In the
lock bench at tt (schematic, whole loop, band 13, pump code 3) the delay from UP to its delayed
copy read 65.0 ps, while the locked pulse was 43.5 ps wide, only 1.49 times less. A loop that
is still settling adds its residual phase error to that pulse. Nine picoseconds of error, which is
what the loop still had 150 ns after a 0.2 ns start, leave 1.25 times, and about 20 ps would set
the sticky flag and gate the pump of an armed loop.

The architecture asks for a threshold of at least twice the widest locked pulse at every corner.
We now chain four copies of the reset path on each side instead of two. The threshold is still a
copy of the PFD's own reset delay, so it tracks the locked pulse over corners, and it is now about
three locked pulses. The lock bench (schematic, whole loop armed by the lock count, ten armed
cycles) then read these figures, and no flag rose while armed at any corner.

| corner | threshold | widest armed pulse | ratio |
|---|---|---|---|
| tt | 128.7 ps | 50.0 ps | 2.57 |
| slow | 171.9 ps | 66.6 ps | 2.58 |
| fast | 101.2 ps | 39.2 ps | 2.59 |

The fast run used band 13 and 0.388 V from a ring sweep of its own, because the characterisation
did not run through at fast.

The longer delay adds about 64 ps to the time from a wide pulse to its flag, so a flipped PFD flop
reaches the selector that much later. The switchover latency budget must carry it.

The operating point of the lock deck failed at tt with the longer chains (dynamic and true gmin
stepping and source stepping all failed). Holding the last stage of each copy at its rest level
with `.ic` made it converge. Decks that hold the whole IP may need the same.

## The unmatched part

Four copies put the flag about 200 ps after a flipped PFD flop at slow, which kept the handover
over three periods (`selector-flip-latency.md`). The detector now times only the unmatched part of
a pulse, UP and not DN or DN and not UP, against one copy of the reset path from the AND gate to the
flop's output. The flag sets while that part and its delayed copy are both high, so a part shorter
than the copy never sets it. In lock the part is the static phase error and the skew of the two
flops, about 4 ps with both inputs driven alike (flip deck, slow, schematic), while a flipped flop
or a stopped reference leaves a lone pulse that runs to the next edge.

| corner | threshold (pfd bench, schematic) | reset pulse |
|---|---|---|
| tt | 33.5 ps | 44.0 ps |
| slow | 45.5 ps | 59.3 ps |

The threshold stays at about 0.76 of the reset pulse, so it tracks the corners as the reset does.
An UP pulse left alone for 30 ps more than the threshold set its flag, and the locked runs set none,
at both corners. The pulse detector has 72 devices instead of 156. The lock bench's margin, the
threshold over the widest armed unmatched part, was not run with this detector.
