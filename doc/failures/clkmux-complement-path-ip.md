# Complement input path through clkmux in the whole IP at slow

The sign-off run's switchover bench at slow stopped on two strike runs (strike_peak_down and
strike_null_up, schematic, loops at their own phase). Both handed over to /B (sel and pol rose
together, about 380 ps after the strike), and the output then ran at exactly B's period but
12.9 ps later than the path delay measured on A before the fault (234.4 ps from clk_a to clk_out
against 247.3 ps from clkb_b). The row's measurement lines the output up with the healthy clock
within 10 ps, so it found no healthy edge and the bench failed. The other seven runs at slow gave
figures: strikes 2.06 to 2.31 periods, flips 1.93 to 2.48 periods, half-periods 47.4 to 53.4 %.

## Cause

Each complement input of clkmux now passes two 1-fin inverters ahead of its copy of the retiming
path. They were sized in the mux bench, where the ring is replayed through each loop's d2s with the
divider and two kit inverters standing in for the clock detector's input gates, and there the
complement path was 14.8 ps faster than the true one at slow. In the whole IP the true and
complement outputs of d2s carry their real loads, which the stand-in does not copy, and the two
inverters make the complement path 12.9 ps slower instead. At tt and fast the same runs stayed
within the 10 ps match (strikes 1.93 to 2.61 periods, flips 1.58 to 1.71, sign-off run).

## Fix, not made yet

The complement inputs' delay must be matched with the loads the IP really puts on clk and clkb,
either by giving the mux bench's replayed clocks the IP's own loads or by sizing the inverters from
a whole-IP run. Until then the six switchover rows stand in ``signoff/pending`` with these figures.
