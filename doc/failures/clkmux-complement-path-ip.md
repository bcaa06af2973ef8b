# Complement input path through clkmux in the whole IP at slow

The sign-off run's switchover bench at slow stopped on two strike runs (strike_peak_down and
strike_null_up, schematic, loops at their own phase). Both handed over to /B (sel and pol rose
together, about 380 ps after the strike), and the output then ran at exactly B's period but
12.9 ps later than the path delay measured on A before the fault (234.4 ps from clk_a to clk_out
against 247.3 ps from clkb_b). The row's measurement lines the output up with the healthy clock
within 10 ps, so it found no healthy edge and the bench failed. The other seven runs at slow gave
figures: strikes 2.06 to 2.31 periods, flips 1.93 to 2.48 periods, half-periods 47.4 to 53.4 %.

## Cause

Each complement input of clkmux passed two 1-fin inverters ahead of its copy of the retiming path.
They were sized in the mux bench, whose replayed clocks carried two kit inverters as a stand-in
for the clock detector's input gates. An INVx2 has 3 fins in each of its two fingers, so the pair
put 12 fins of pmos and 12 of nmos on clk, where the clock detector has 4 and 4. The true clock was
therefore slowed in the bench and not in the IP, and the inverters that matched the two paths in
the bench made the complement path slower in the IP.

## Fix

The mux bench now loads each replayed clock with the loop's own clock detector, its delayed input
taken from the same replayed ring, which is where the delay line puts it in lock. A new deck in
the mux bench holds each of the four inputs in turn with sel and pol set from the bench and gives
each path's delay from the loop's true clock, a complement path from the unlike edge. With the
1-fin inverters it reproduces the whole IP. The A path is 233.9 ps and the /A path 241.7 ps from
clk_a's falling edge, or 246.9 ps from clkb_a, because clkb leads clk's unlike edge by 5.2 ps
(schematic, slow, 1 ps step).

Sizes of the two inverters on each complement input, complement path less true path (mux bench
paths deck, slow, schematic, 1 ps step):

| inverters | slow (ps) |
|---|---|
| none | -6.3 |
| 1 fin, 1 fin | +7.8 |
| 1 fin, 2 fins | +6.1 |
| 2 fins, 2 fins | +3.4 |
| 2 fins, 4 fins | +3.3 |
| 3 fins, 3 fins | +2.2 |
| 4 fins, 4 fins | +1.9 |
| 6 fins, 4 fins | +2.0 |

The last 2 ps does not come out with size, so we kept two 4-fin inverters. The four paths at each
corner with them (mux bench paths deck, schematic, 2 ps step, which gave the slow figures within
0.5 ps of a 1 ps run):

| corner | A, B (ps) | /A, /B (ps) | spread, rise and fall (ps) | tile high time less T/2 (ps) |
|---|---|---|---|---|
| slow | 234.3 | 236.3 | 1.8, 2.4 | -0.88 to -0.83 |
| tt | 184.2 | 185.7 | 1.6, 1.6 | -0.37 to +0.03 |
| fast | 149.9 | 151.2 | 1.4, 1.5 | -0.26 to +0.30 |

Measured from clkb as the switchover bench does, the complement path is about 5 ps longer than
the true one at slow, inside the switchover bench's 10 ps match.
