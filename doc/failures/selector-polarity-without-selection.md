# Polarity moved without the selection at slow

In a close-up of the mux bench at slow (schematic, loops' own clocks, the clkmux before the split resolve copy, B stepped by 0.5 ps a round trip from 15 ps ahead of A), pol moved alone at 60.297 ns, 297 ps after B's pump flag asked for the return to A. On the next edge of A, 116 ps later, sel and pol moved together as in a normal return (60.413 and 60.408 ns). pol thus turned over twice for one handover, and the tile clock held one level for 369.6 ps (147.8 % of 250.1 ps). B was 14.5 ps late on A at the time. Every other return to A in that run moved sel 413 to 414 ps after its flag, and no other pol move came without sel.

The lone move came one edge of A earlier than those returns, so side A took the request on that edge with its polarity flop and not with its selection flop. The steering gate go is built from the request latch r, and both flops take it through equal pass gates, which should make them agree. A request that reaches the latch at the end of its sample pulse can leave r between the rails long enough for the two flops to read it differently before the update pulse ends. The run saved neither r nor go, so this is not traced yet.

## Status

Not mended. The runs with the split resolve copy step B by 1 ps a round trip and did not show it. A short deck that holds the request's arrival at side A's sample instant and steps it by 0.1 ps, with r, go and both flops saved, would show whether the resolve stage gives r enough time. That matters for shortening the resolve stage, which would make the window narrower.
