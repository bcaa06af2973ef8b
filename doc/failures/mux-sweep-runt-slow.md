# Runt in the mux bench's coarse sweep at slow

The sign-off run's mux bench at slow (coarse sweep, the corner's ring replayed through each loop's
d2s, schematic) gave a shortest half-period of 77.0 ps (31.0 %) against the 40 % row. tt gave 41.3 %.
The same sweep on the hand-over branch alone, before the selector's fault path was changed, gave
42.4 % at slow. The unchanged bench run again at slow gave 31.0 to 97.4 % (mux bench, slow,
schematic).

## The case

It is a handover from A to B at 47.5 ns, with B's rising edges about 60 ps ahead of A's.
Times in ps, mid-rail crossings:

| net | event | time |
|---|---|---|
| clk_a | falls | 47368.1 |
| clk_b | falls | 47307.5 |
| p1 of side B | sample closes, f_a high, so A is seen high | 47391.0 |
| p2 of side B | flops act | 47440.8 |
| sel | rises, pol stays low | 47508.5 |
| tile | falls, B's low level | 47547.3 |
| clk_out | falls | 47590.5 |
| clk_out | rises from B's next edge | 47667.5 |

The sample was right. At B's falling edge A was high, so the output's level was high and B's new
level low, and the handover needed pol to turn to 1 along with sel. Only sel moved, and it moved
67.7 ps after the end of the update pulse, while every other handover of the sweep moved sel 33.1
to 47.1 ps after it (median 35.9 ps). With sel on B and pol at 0, the tile took B's low level at
once, and B's next rising edge followed 77 ps later.

## Cause

The request reached side B's sample latch r as the sample pulse closed. The update pulse opens at
that same instant, so a slow r leaves the steering gate go moving while both flops' masters are
open. The selection flop took the request, late, and the polarity flop did not. This is the same
split as the lone polarity move of `selector-polarity-without-selection.md`, the other way round.
Neither the clock sample's lag nor the clkmux paths caused it. One more handover of the same sweep
moved sel 83.5 ps after its update pulse (58.19 ns), with the clock sample itself 4.8 ps from its
edge, and left a 106.8 ps half-period.

The sweep steps B by 6.1 ps a round trip with the request at a fixed phase of A, so whether a run
meets the aperture is a matter of chance. A bench change that moves the clocks' phases, such as the
clock detector's real load, can hide the runt without mending it.

## Runs after the clkmux change

With the clock detector's real load on the replayed clocks and the resized complement inputs, the
same bench gave 43.6 to 97.5 % at slow and 44.5 to 97.6 % at tt (mux bench, schematic). The slow
sweep still had one handover whose sel moved 61.7 ps after its update pulse, 25.8 ps later than
the median, and this time pol had no need to turn, so no runt followed. At tt every handover moved
sel 24.9 to 28.4 ps after its update pulse. The rows are met in these runs, but the split that
made the runt is still there.

At fast the sweep deck now starts with the supply ramped in 10 ps, after the 20 ps ramp stalled at
54.4 ps whatever the rings' phase, and gives 43.0 to 98.2 % (mux bench, schematic). The close-up
from pol = 1 near unlike edges at slow (0.5 ps steps within 15 ps of the coincidence) gives 106.9 ps
(42.7 %) at its shortest, where it gave a 23.9 ps runt before, and 251.4 ps (100.5 %) at its
longest, with B 0.8 ps late on A's unlike edge (schematic). The other close-ups were not run again.

## Not mended yet

The request latch and both flops must take one decision. Two ways are open. The request could be
sampled one stage earlier than the clock, by a latch that is closed through both pulses, which
gives r the whole sample pulse to resolve before the flops' masters open. Or the polarity flop could
take its steering from the selection flop's master, so that a late decision moves both or neither.
Either change moves the flip latency and needs the flip deck at slow. The mux rows stay in
``signoff/pending``.

## Request latch held through both pulses

The first of the two ways is built. The request latch closes at c0 and opens again at c2, so r
has the whole sample pulse to resolve before the flops' masters open
(`selector-sample-lag-direction.md`). In the coarse sweep at slow, with a later clock sample that
was taken out again afterwards, every one of the 82 handovers moved sel 33.5 to 37.1 ps after its
update pulse (mux bench, slow, schematic, commit ad91fc1). The flip deck's worst case at slow rose
from 2.46 to 2.66 periods with it.
That change is not in the committed selector; `selector-sample-lag-direction.md` says why.
