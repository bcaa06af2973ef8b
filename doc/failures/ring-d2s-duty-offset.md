# d2s duty above 50 % at both outputs

With the gate-capacitor ring and the loop's own loads on both d2s outputs (the divider and the clock detector's gates on clk, the clock mux's input stage on clk and clkb), clk and clkb were both high for 51.6 to 51.9 % of the period at 4 GHz at slow, and 51.1 to 51.4 % at tt (vco bench, schematic). The first loop's tile clock alternated 46.4 and 52.8 %, and the budget at the tile is 50 ± 2 %, so an offset near 2 % at the converter leaves nothing for the clock mux and the buffer.

Both outputs ran high because the restoring inverters behind the two mirror-load amplifiers tripped below the middle of the amplifiers' swing. The pmos of each restoring inverter is now 4 fins against 2 fins of nmos, which lifts the trip point. A deck of the ring at its 4 GHz point at slow gave 51.9, 51.0 and 50.3 % with 2, 3 and 4 fins of pmos.

The vco bench now gives 50.1 to 50.3 % at slow and 50.05 to 50.3 % at tt and fast over every cycle of clk and clkb at 4 GHz, with no alternation above 0.3 %.
