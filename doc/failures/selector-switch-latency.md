# Switch latency of the selector and clkmux

The first selector retimed the handover on one edge of the healthy clock. The switchover bench measured 2.63 output periods from a strike or a flipped PFD flop to the healthy loop at tt, and 3.57 and 3.29 periods at slow (schematic, with the typical corner's preset codes). The specification allows three periods.

The selector now retimes on both edges of the healthy clock, so the wait for an edge is at most T/2. The flops act one resolve stage (40 kohm) after the sample, and the sample is taken by a short pulse (20 kohm stage) after each edge. From the raised flag, the path is the 77 ps window, the request latch, the wait, about 120 ps from the sampled instant to sel at tt, and the output path.

The switchover deck of the first loop, run at tt with the present selector and output buffer, before the last resizing of clkmux's output stages (schematic, loops at 249 ps), gives 2.44 output periods for the strike at the sensitivity's peak, 1.73 at its null and 2.69 for the flip, against 2.63 for both before. The flag rose 42 ps after the strike and 98 ps after the flip, sel moved 273 to 325 ps after the flag, and the output path from a loop clock to clk_out was 184 ps.

The same deck, run at slow with the first cut of the two-edge selector (before the latch, stage and output changes) and the typical corner's codes (schematic), gives 3.30 periods for the flip, 3.20 for the strike at the sensitivity's peak and 2.20 at its null. Those periods are counted in 250 ps, while the loops there run at 341 ps because the codes are wrong for that corner. The flag rose 49 to 52 ps after the strike, and sel moved 291 to 369 ps after the flag, which holds the window, the request latch, a wait of up to 171 ps (half of 341 ps) and the retiming path. The output path from a loop clock to clk_out was 217 ps. The row at slow can only be judged once the deck runs the slow corner's own codes at 4.0 GHz.
