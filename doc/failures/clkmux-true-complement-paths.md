# True and complement paths through clkmux at slow

A handover that changes from a complement input to a true one, or back, adds the difference of the two paths to the half-period that spans it. In the mux bench at slow (close-up from pol = 0 near like edges, schematic, loops' own clocks) a handover from /A to B with A's edge 10.0 ps behind B's held the output for 254.4 ps (101.7 % of 250.1 ps). The rule gives T - δ + e, 240.1 ps here with e within 1 ps. The spans at 12 and 14 ps of lag were 252.4 and 250.4 ps, so the excess stays at about 14.3 ps over the lag.

The steady output of the same run shows where it comes from. A falling edge of clk_b reaches clk_out 237.3 ps later through B and 222.8 ps later through /B, so the complement path is 14.5 ps faster. Each path on its own keeps the tile clock's high time within 1 ps of half a period, so the duty figures do not show it. The true clock carries the selector's clock input, the divider and the clock detector's input gates, and the complement carries only clkmux, so clk's edges from the d2s are slower and reach the copy's first inverter later.

The old mux bench drove both rails from equal kit inverters and did not show it.

## Status

Not mended yet. The copy on the complement inputs needs about 14.5 ps more delay at slow, or the two rails need equal loads at the d2s, and the share at tt and fast must be measured first, because the difference is set by gate delays and a resistor in the copy would not follow it over the corners. The figures for tt and fast come from the same bench and are in the bench's steady-output spans.
