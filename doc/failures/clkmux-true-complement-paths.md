# True and complement paths through clkmux at slow

A handover that changes from a complement input to a true one, or back, adds the difference of the two paths to the half-period that spans it. In the mux bench at slow (close-up from pol = 0 near like edges, schematic, loops' own clocks) a handover from /A to B with A's edge 10.0 ps behind B's held the output for 254.4 ps (101.7 % of 250.1 ps). The rule gives T - δ + e, 240.1 ps here with e within 1 ps. The spans at 12 and 14 ps of lag were 252.4 and 250.4 ps, so the excess stays at about 14.3 ps over the lag.

The steady output of the same run shows where it comes from. A falling edge of clk_b reaches clk_out 237.3 ps later through B and 222.8 ps later through /B, so the complement path is 14.5 ps faster. Each path on its own keeps the tile clock's high time within 1 ps of half a period, so the duty figures do not show it. The true clock carries the selector's clock input, the divider and the clock detector's input gates, and the complement carries only clkmux, so clk's edges from the d2s are slower and reach the copy's first inverter later.

The old mux bench drove both rails from equal kit inverters and did not show it.

The same difference made the shortest half-periods. With the complement faster, an old edge that the sample saw before the healthy edge can reach the mix node after the switch, and the output then toggles twice. The close-up from pol = 1 near unlike edges at slow left a 24.1 ps runt (9.6 %) 44 ps after sel moved on a handover to B with the old edge 7.9 ps ahead of the healthy one, and the coarse sweep's shortest half-period fell to 36.6 %.

## Fix

Each complement input of clkmux now passes two 1-fin inverters ahead of its copy. We measured the paths in a short deck that replays the corner's ring into the loops' d2s with the divider, the clock detector's input gates and the selector's clock input on clk, and drives clkmux and outbuf into 50 fF with sel = 0 (schematic, 1 ps step). The table gives the true path's delay to clk_out less the complement's, modulo half a period.

| change | slow (ps) | tt (ps) | fast (ps) |
|---|---|---|---|
| none | +14.8 | +10.5 | +8.0 |
| two 2-fin inverters ahead of the complement copies | +5.2 | +3.5 | +2.6 |
| two 1-fin inverters | +0.8 | +0.3 | +0.3 |

The difference comes from gate delays, and the inverters follow it over the corners. An RC stage in the copies would not, because its delay per kilohm changes by under 10 % from fast to slow (0.59 and 0.64 ps per kilohm in the same deck), while the difference grows 1.85 times.

In the whole mux bench at slow the paths through the four inputs then lie within 1.2 ps of each other, and the close-ups near like edges give 45.4 to 97.9 % against 47.9 to 103.4 % before (schematic). The runt near unlike edges stayed (`selector-handover-slow.md`).

## Later

The kit inverters that stood for the clock detector in this bench were three times its load, so
the 1-fin inverters made the complement path 12.9 ps slower in the whole IP. The bench now carries
the real clock detector and the inverters have 4 fins (`clkmux-complement-path-ip.md`).
