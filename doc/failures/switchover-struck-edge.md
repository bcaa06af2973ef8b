# Short half-period from the struck loop's own edge

A 5 fC strike pulling ring node r1p of loop A down at its null (the plateau, 2.408 ns) left a 72.9 ps (29.1 %) half-period at the output before the handover (switchover bench, tt, schematic, selector with both-edge retiming merged). At slow the same strike left 26.6 %. The row asks for at least 40 %.

The strike makes clk_a fall about 27 ps early, so clk_a is high for 95 ps (38 %). That short pulse reaches the output through the multiplexer's matched delay 42 ps later than a normal edge, and the output is high for 139 ps and then low for 73 ps. The handover to loop B follows 2.08 periods after the strike, but the short half-period has already reached the tile.

The struck loop keeps driving the tile until the handover, so its disturbed edge must either stay within 40 % of the period or be kept from the output. The first loop showed the same mechanism at 40.3 % (tt). The matched delay's RC stages now shorten the pulse further.
