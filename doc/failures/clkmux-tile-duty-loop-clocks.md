# Tile clock duty from the loops' own clocks

With the loops' own clocks at its input, the tile clock was high for 8.9 ps more than half a period at slow, against 0.5 ps on clk_a. We measured it in a short deck that replays the corner's recorded ring into the loop's d2s, with the divider and the clock detector's input gates on clk, and drives clkmux and outbuf into 50 fF with sel and pol held (schematic, 1 ps step). The kit inverters of the old mux bench gave the chain sharper edges, which is why that bench showed the tile clock closer to 50 %.

Each stage's share of the excess was read from the high time of its own output in the phase that follows the tile clock. The table gives e, the tile clock's high time less half a period, for the true input (pol = 0) and the complement (pol = 1).

| corner | e, pol = 0 (ps) | e, pol = 1 (ps) | largest shares at slow (ps) |
|---|---|---|---|
| slow | +8.9 | +7.1 | decode copy +3.2, resolve copy -4.0, output inverter +2.0, outbuf +3.0, flop output copy +3.0 |
| tt | +4.2 | +2.4 | |
| fast | +2.1 | +0.2 | |

The gates stretch the high phase most at slow, because a stacked or narrow pmos loses more there than an nmos. The RC stage of the resolve copy does the opposite. Its output inverter crosses its threshold on the slow RC edge, and that threshold moves with the corner, so the stage's own stretch is larger at fast (about 8 ps) than at slow (about 4.5 ps). The difference between pol = 0 and pol = 1, 1.6 to 2.0 ps, comes from clk's heavier load (divider and clock detector), which slows its edges into the copy's first inverter.

## Fix

The resolve stage's copy is split into a 12 kohm stage ahead of the sample point's inverter and a 20 kohm stage behind it. One RC stage then stretches the high phase and the other the low phase, and the net change over the corners cancels the gates' spread. The first buffer behind the output gate has 1 fin of pmos against 4 of nmos, which takes the remaining excess off. The copy's delay at slow stays at 166.4 ps against 166.3 ps (sum of the stage delays in the same deck).

| corner | e, pol = 0 (ps) | e, pol = 1 (ps) | copy delay (ps) before, after |
|---|---|---|---|
| slow | +0.3 | -1.0 | 166.3, 166.4 |
| tt | +0.9 | -0.5 | 135.3, 128.8 |
| fast | +1.4 | -0.2 | 112.9, 102.8 |

The split adds an RC stage's fixed gate delay and removes 36 kohm, so the copy is 6.5 ps shorter at tt and 10 ps shorter at fast, where gates are fast against the RC. The mux bench's close-ups show whether the switch still lands at the sampled instant there.

The deck above left out the selector's clock input on clk. With it, and with the two weak inverters that now match the complement path to the true one (`clkmux-true-complement-paths.md`), the same deck gives the figures below (schematic). The true input misses the 1.5 ps target at tt and fast, because the heavier load on clk lengthens its high phase there more than at slow.

| corner | e, pol = 0 (ps) | e, pol = 1 (ps) |
|---|---|---|
| slow | -0.5 | -1.1 |
| tt | +1.9 | -0.5 |
| fast | +2.3 | -0.1 |

## Attempts that did not work

All figures are e from the same short deck (schematic), pol = 0 and pol = 1.

| change | slow (ps) | tt (ps) | fast (ps) |
|---|---|---|---|
| resolve copy moved ahead of the sample point's inverter, 68 kohm | +14.4, +12.7 | +15.8, +14.1 | +15.4, +13.7 |
| as above, 3-fin pmos in the copy's output inverter | -6.2, -8.2 | +0.7, -1.3 | +3.1, +1.1 |
| as above, 4-fin pmos | -22.0, -24.0 | | |
| 3-fin pmos, 3-fin nmos in the short stage's output inverter | +3.5, +1.6 | +7.0, +5.1 | +8.0, +6.1 |
| as above, first buffer 1 fin pmos against 2 of nmos | -2.3, -4.2 | +3.1, +1.2 | +5.2, +3.2 |

Moving the whole 68 kohm stage to the other phase flattened the spread over the corners to 1.4 ps but left 14 ps of excess. Every gate or threshold change we tried to take that off moved slow by 1.7 to 2.2 times as much as fast, so the corners spread again by 4 to 9 ps. Only the RC stage's own stretch is larger at fast, and splitting it gave a knob whose share we could set.
