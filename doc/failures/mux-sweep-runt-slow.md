# Runt in the mux bench's coarse sweep at slow

The sign-off run's mux bench at slow (coarse sweep, the corner's ring replayed through each loop's
d2s, schematic) gave a shortest half-period of 77.0 ps (31.0 %) against the 40 % row. tt gave 41.3 %.
The same sweep on the hand-over branch alone, before the selector's fault path was changed, gave
42.4 % at slow.

## The case

It is a handover from A to B with pol = 0 at 47.5 ns, with B's rising edges about 60 ps ahead of A's.
Times in ps, mid-rail crossings:

| net | event | time |
|---|---|---|
| clk_b | edge that the request is sampled on | 47432.2 |
| clk_a | old clock's edge | 47492.3 |
| sel | rises | 47508.5 |
| clk_out | edge from A's old edge, 14 ps earlier than A's path delay | 47590.5 |
| clk_out | B's next edge | 47667.5 |

A's edge 60 ps after the sampled instant reached the tile as the switch landed, and B's next edge
followed 77 ps later. The sample's lag and the copy of the retiming path in clkmux are meant to land
the switch at the sampled instant, so an old edge that late should be cut off. The fault gates and
the request latch were made faster for the flipped-flop case in the same change, which moves the
edge that samples each request; whether that or the clkmux changes let this edge through has not
been traced yet.

## Not mended yet

The mux rows stand in ``signoff/pending`` with these figures. The sample's lag, the resolve stage
and its copy are to be set by design against the loops' own edges (case-handover-sample-slow).
