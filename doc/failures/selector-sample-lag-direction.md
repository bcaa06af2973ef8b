# Sample lag that depends on the edges' directions

The close-ups of the mux bench near unlike edges at slow held the tile for 251.4 ps (100.5 %) with B
0.8 ps late on A's unlike edge (mux bench, close-up from pol = 1, schematic). The sample was meant
to lag the healthy edge by more than the loops' offset spread (4.2 ps at slow) plus the tile's
excess high time (under 1.5 ps), but the close-ups had put it 5.5 to 5.7 ps after the healthy edge
near like edges, 3.6 ps after it on a return to A near unlike edges and 2.8 ps ahead of it on a
handover to B near unlike edges. An old edge that the sample misses while it lags the healthy edge
by δ gives a held half-period of T - δ + e, so a sample ahead of the edge gives more than T.

## Cause

We made the sample close later by a fixed delay and ran the close-ups again, with the nets of the
selector's sides saved. Each handover was traced from the healthy clock's edge to the close of its
side's sample pulse p1 and to the old clock's crossing at f_out, the node that the latch samples.
The time that the latch needs between the two crossings depends on the directions of both clocks
(mux bench close-ups, slow, schematic, the delay below in place):

| case | healthy edge | old edge | f_out crossing to p1 closing, seen | not seen |
|---|---|---|---|---|
| like edges, to B | rising | rising | 19.5 ps | 17.7 ps |
| unlike edges, to A | rising | falling | 27.5 ps | 26.4 ps |
| unlike edges, to B | falling | rising | 30.8 ps | 29.8 ps |

p1 itself closes 95.2 to 95.7 ps after a rising healthy edge and 91.7 ps after a falling one, and
f_out follows its own clock by 61.7 to 62.7 ps in both directions. The spread therefore lies in how
the sample latch resolves a crossing against its closing pulse, and not in the paths to it. Near
unlike edges on a handover to B one old edge 6.6 ps late was seen while every other from 0.5 ps
ahead to 13.6 ps late was missed, so the outcome there is not even ordered by the offset. A delay on
the pulse moves every case by the same time only where the latch's own spread is small, which it is
not.

## Attempts

In a short deck of two pairs of selector sides on pulse-source clocks at slow (schematic, 1 ps step,
B slipping 0.5 ps a period), with the latch read after it had closed, the committed circuit gave
lags of 2.9 to 10.6 ps over the eight cases of side, healthy edge and like or unlike edges.

| attempt | short deck, slow | mux bench close-ups, slow |
|---|---|---|
| sample pulse whose two rails each come one inverter from their own pass-gate node, closed two inverters after c1 | 6.3 to 12.8 ps, one case above 16 ps | not run |
| as above, four inverters after c1, f_out with 3 fins of pmos and 1 of nmos | 11.1 ps to above 24.5 ps | not run |
| four inverters after c1 with the balanced pulse (in the mux bench also decode gates in clkmux about twice as strong) | 16.6 to 25.7 ps | see below |

The third attempt, with the request latch of the next section, gave these figures (mux bench, slow,
schematic, commit ad91fc1):

| run | shortest | longest | sample lag |
|---|---|---|---|
| coarse sweep | 102.4 ps (40.9 %) | 243.2 ps (97.3 %) | |
| near like edges, from pol = 0 | 104.8 ps (41.9 %) | 239.1 ps (95.6 %) | 12.9 ps to B, 14.5 ps to A |
| near like edges, from pol = 1 | 104.8 ps (41.9 %) | 238.7 ps (95.4 %) | |
| near unlike edges, from pol = 0 | 95.0 ps (38.0 %) | 251.3 ps (100.5 %) | 3.3 ps to B (7.1 ps overlap), 6.0 ps to A |
| near unlike edges, from pol = 1 | 92.2 ps (36.9 %) | 251.8 ps (100.7 %) | |

The delay moved the sample about 7 to 9 ps later near like edges and only 2.4 to 6.1 ps near unlike
edges, so the held half-period near unlike edges stayed above T. A later sample also lets the sample
see old edges that the switch then cuts off, and the half-period that ends at the switch is short by
up to the lag less the switch's own delay. That took the shortest half-period from 42.7 % (from pol
= 1, the only close-up run since the clkmux change) to 36.9 % near unlike edges and from 43.6 % to
40.9 % in the sweep. The paths deck did not move (paths 234.1 and 236.3 ps, tile high time 0.89 to
0.92 ps under T/2). We therefore took the delay, the balanced pulse and the stronger decode out
again.

## Request latch

The request latch r used to close at the end of p1, the instant the update pulse p2 opened. In the
coarse sweep at slow a request that reached r as it closed moved sel 61.7 to 67.7 ps after the end
of p2, against 25 to 47 ps for every other handover, and once moved sel without pol. r now closes at
c0, one stage ahead of the clock sample, and opens again at c2 once the flops have acted, so a late
request has the whole sample pulse to resolve before the masters open. With it (and the third
attempt above) every one of the 82 handovers of the sweep moved sel 33.5 to 37.1 ps after the end of
p2 (mux bench, slow, schematic). The request is now taken one stage earlier, which adds to the worst
flip latency. The flip deck at slow gave 2.66 periods at its worst phase (the UP flop of A at its
70.0 ps phase) against 2.46 before, with the chain from the flip to the request at side B at 207.7
ps (flip deck, slow, schematic, commit ad91fc1).

## With the request latch alone

The close-ups near unlike edges at slow were run again on the committed circuit, the sample at c1
and the request latch held through both pulses (mux bench close-up decks run alone, slow, schematic,
commit 10c2c52).

| run | shortest | longest |
|---|---|---|
| coarse sweep | 102.6 ps (41.0 %) | 245.0 ps (98.0 %) |
| near unlike edges, from pol = 0 | 104.4 ps (41.7 %) | 249.7 ps (99.9 %) |
| near unlike edges, from pol = 1 | 105.9 ps (42.3 %) | 251.2 ps (100.5 %) |
| near like edges, from pol = 0 | 113.6 ps (45.4 %) | 248.2 ps (99.3 %) |
| near like edges, from pol = 1 | 115.5 ps (46.2 %) | 248.6 ps (99.4 %) |

The longest comes on a return to A with B 0.8 ps late on A's unlike edge, as before. Near unlike
edges the sample now lies between 0.8 and 1.2 ps after the healthy edge on a return to A and between
2.8 and 3.8 ps after it on a handover to B. The 10 ps over which seen and missed edges had
overlapped on a handover to B is down to 1.1 ps, which suggests that the late request, and not the
clock sample, caused most of it. The held half-period still exceeds T by 1.1 ps there. Near like
edges the sample lies 4.1 to 5.7 ps after the healthy edge, and the longest half-period keeps 1.9 ps
of room.

In the sweep every one of the 82 handovers moved sel 33.3 to 36.6 ps after its update pulse, and
every freeze case passed. Its shortest half-period, 41.0 % on a return to A, is 2.6 points under
the 43.6 % of the last run before the change and is not traced yet.

## Open

The sample must give the same lag for both directions of either clock before a fixed delay can set
it. Two ways are left. The latch could sample the old clock through a gate whose trip point sits
where the latch resolves, for both directions. Or the side could sample the old clock's true and
complement outputs and use the one whose edge runs the same way as its own, so that every decision
is made near like edges, where the latch's spread is under 2 ps.

## State of the committed selector

The request latch change is taken out of `cells/selector.sp` again, so the committed request latch
still closes at the end of p1. It costs 0.2 periods of flip latency at slow and moves the flip
deck's worst phase from 116.8 to 69.9 ps, where the switchover bench's flip runs do not go yet, and
it took the sweep's shortest half-period from 43.6 to 41.0 % for a reason not traced. The switchover
bench at slow and the close-ups at tt and fast have not run with it. It comes back together with a
sample whose lag does not depend on the edges' directions, with the flip runs aimed at the new
worst phase.
