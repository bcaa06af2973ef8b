# vco bench read band 15 over an odd number of periods

The vco bench's clock does not run at one period. Consecutive periods differ by about 0.25 %, and the
pattern repeats every two periods. In the 4 GHz run at tt and -40 C they were 252.54, 253.18, 252.59,
253.16, 252.60 and 253.17 ps, and at fast and -40 C 252.44, 253.08, 252.46 and 253.07 ps (vco bench,
schematic). The pattern repeats as the divide-by-2 on clk does, but we did not run the deck without
the divider to pin it there.

The post script took every whole period from the second rising edge to the end of the run. Most band
runs hold exactly two such periods, but band 15 runs longer than it needs, because its first run is
sized from a guess of 3 GHz. At -40 C five of its six runs at the three corners held three periods,
and read 0.04 to 0.06 % high against the same run read over two. Band 15 at 0.5 V is the `fmax_ghz`
figure.

## Fix

The post script now reads an even number of periods from the second rising edge, and drops the last
period of an odd count. The deck's own search measure already read two periods, so the deck and the
post script now agree on band 15 as well.

| corner, -40 C | band 15 at 0.25 V | band 15 at 0.5 V | fmax before | fmax after |
|---|---|---|---|---|
| tt | -0.036 % | -0.049 % | 4.971 GHz | 4.968 GHz |
| slow | -0.037 % | -0.045 % | 4.342 GHz | 4.340 GHz |
| fast | read over four periods already | -0.057 % | 5.354 GHz | 5.351 GHz |

The changes are from the same waveforms read both ways (vco bench, schematic). At tt and slow the
figures that come from the difference of neighbouring bands moved more, because band 15 sets the node
capacitance and step of band 14 and 15: at slow, where 4 GHz locks in band 15, `cnode_4g_ff` went from
10.33 to 10.41 fF and `step_4g_pct` from 5.527 to 5.490 %. At fast and 125 C `fmax_ghz` did not
move, and `drift_pct` went from 15.59 to 15.60 %, because the run at the cold end held three periods.
The other 125 C decks were not run again.

`isetwin/plots.py` reads the band runs for the datasheet's tuning plot with its own copy of the old
rule, so the plot's band 15 points at -40 C still carry the odd count.
