# Ring speed at slow after the strike sensor

The strike sensor's coupling capacitors load every ring node by about 1.8 fF at slow, and since
they were added the 4.0 GHz lock point at slow sits in band 15, the top band. In the model bench at
slow band 15 gave 3.987 GHz at the search point (0.299 V), so the logic ends its search on band 15
and locks at about 0.305 V with no band above it (note "Top band just slow of 4.0 GHz at the
search point at slow"). The wire-doubled sign-off slows the ring further.

## Cause

The ring's frequency follows I/(Vswing Cnode). The doubled ring of the jitter work was sized with
about 11 % to spare at the top of band 15 and very little at the search point, and the sensor's
share of the node (about 9 %) took that away.

## Fix

We raised the cell current by 9 % at the same swing and node capacitance, rather than taking
capacitance off the node, because the cells' phase noise falls with current and would rise with a
smaller node charge. Integer fins set the ratio. The loads go from 10 to 11 fins, the tail from 32
to 35 and the input pair from 16 to 18. The bias keeps its replica four ring stages wide (tail 140,
input 72, loads 44 fins) and its reference at the same ratio (Rped 0.41 kohm, Nvi 35 fins, Rdeg
0.27 kohm), so vbn and vbp stay within 0.4 mV of their old values at every corner and the OTA's
headroom is unchanged. The OTA itself is left at 48 fins.

Every band moves up by 9 %, and the band step and span as shares of frequency stay where they
were. 4.0 GHz now locks in band 13 at every corner.

## Figures

Old figures are from the last sign-off run and its reruns on the cells before this change, new ones
from runs of this change (schematic, model figures from the schematic characterisation). The old
slow model figures come from the rerun that locks in band 15, where the logic's rule ends. The
search point is the model bench's preset level (0.315 / 0.299 / 0.331 V at tt / slow / fast).

| figure | corner | old | new | limit |
|---|---|---|---|---|
| range_low (GHz, vco bench) | tt / slow / fast | 1.88 / 2.03 / 1.73 | 2.06 / 2.22 / 1.89 | at most 2.5, 2.25 at fast |
| range_high (GHz, vco bench) | tt / slow / fast | 4.77 / 4.45 / 4.89 | 5.21 / 4.87 / 5.35 | at least 4.4 at slow |
| band_overlap (%, vco bench) | tt / slow / fast | 63.6 / 58.7 / 62.8 | 68.9 / 62.3 / 66.3 | at least 10 |
| band 15 at the search point (GHz, model bench) | slow | 3.987 | 4.351 | at least about 4.15 |
| band and Vctrl for 4.0 GHz (model bench) | slow | 15, 0.305 V | 13, 0.347 V | band 14 or lower |
| band and Vctrl for 4.0 GHz (model bench) | tt / fast | 14, 0.362 V / 14, 0.364 V | 13, 0.333 V / 13, 0.349 V | |
| band step at the search point (%, model bench) | tt / slow / fast | 7.36 / 6.07 / 8.65 | 6.80 / 5.67 / 7.91 | |
| lock room (%, model bench) | tt / slow / fast | 4.43 / 2.68 / 6.38 | 4.46 / 2.72 / 6.43 | above 0 |
| KVCO at 4.0 GHz (GHz/V, model bench) | tt / slow / fast | 3.23 / 2.32 / 3.65 | 3.11 / 2.53 / 3.57 | |
| bandwidth, least and greatest (MHz, model) | tt | 8.21, 8.93 | 8.01, 9.05 | 5 to 15 |
| bandwidth, least and greatest (MHz, model) | slow | 6.09, 6.67 | 6.52, 6.80 | 5 to 15 |
| bandwidth, least and greatest (MHz, model) | fast | 9.76, 10.59 | 10.09, 10.72 | 5 to 15 |
| phase margin, least (deg, model) | tt / slow / fast | 65.8 / 67.3 / 64.2 | 65.7 / 67.2 / 64.1 | at least 55 |
| retune_settle (us, model) | tt / slow / fast | 1.024 / 0.816 / 0.892 | 0.928 / 1.120 / 0.868 | at most 2 |
| jitter (ps, model estimate) | slow | 4.89 | 4.47 | at most 5 |
| strike_switch (periods, switchover bench) | slow | 2.65 | 2.65 | at most 3 |
| strike_half_min (%, switchover bench) | slow | 46.8 | 46.8 | at least 40 |
| flip_switch (periods, switchover bench) | slow | 3.56 | 3.53 | at most 3, missed before and after |
| lock_typical, held (ps, lock bench) | slow | 14.02, 2.46 | 7.60, 1.78 | at most 50, 5 |
| model_agreement, ring strike, filter strike (%, lock bench) | slow | 5.9, 18.2, 3.0 | 7.2, 13.0, 6.3 | at most 20 |
| power (mW, cycles bench) | tt | 8.30 | 8.72 | at most 40 |
| static phase (ps), spur (dBc) (cycles bench) | tt | 2.48, -67.2 | 2.37, -66.9 | at most 10, -35 |

The retune at slow is slower because 4.0 GHz now locks 48 mV above the search point instead of
6 mV, so the loop has further to pull after the band search.

The jitter sources at slow move as follows (model bench, ps): ring cells 4.17 to 3.71, ring bias
2.22 to 2.11, pump 0.85 to 0.96, filter resistor 0.78 to 0.81, ring loads 0.51 to 0.43. The pump and
filter shares grow a little because KVCO at the lock point rises from 2.32 to 2.53 GHz/V.

With every wire load doubled (wire_scale = 2) the ring at slow runs 0.7 % slower. The vco bench
gives 4.206 to 4.833 GHz for band 15 and 3.968 to 4.563 GHz for band 14. The model bench gives
4.318 GHz for band 15 and 4.075 GHz for band 14 at the search point, so 4.0 GHz still locks in band
13 (0.358 V), and its jitter estimate is 4.47 ps.

The replica loop carries 9 % more gate load on vbn. We checked it in a development deck with the
ring and the delay line held (twelve cells, inputs tied) and 30 mV vctrl steps up from 0.25 V and
down from 0.5 V. vbn settles to 2 % in 0.31 and 0.46 ns at slow (0.29 and 0.44 ns with the old
cells) and in 0.08 and 0.05 ns at fast (0.08 ns for both before), with at most 3 % overshoot (4.7 %
before). The same deck gives the tail current of one cell at the Vctrl where the new cells lock 4.0 GHz:

| corner | Vctrl (V) | tail, old cells (uA) | tail, new cells (uA) |
|---|---|---|---|
| tt | 0.322 | 213 | 234 |
| slow | 0.347 | 177 | 195 |
| fast | 0.337 | 286 | 314 |

The detector bench holds band 13 at a fixed Vctrl for each corner. At fast its 0.431 V now runs
the ring at 4.31 GHz, where it misses 1 pull-up and 3 pull-down 5 fC strikes of 16 timings (1 and
4 before, at 3.94 GHz). A copy of its deck with Vctrl at 0.349 V runs at 4.00 GHz and misses no
pull-up and 1 pull-down strike. The Vctrl that holds 4.0 GHz in band 13 is 0.333 / 0.347 / 0.349 V
at tt / slow / fast (model bench fits).

## Attempts

| | change | result | kept |
|---|---|---|---|
| 1 | cell current 9 % up at the same swing and node, replica and reference scaled alike | figures above, every row run still met except flip_switch, which was missed before | yes |

Taking the sensor's share out of the fixed gate load would have given the speed back at a smaller
node charge. It was not run, because the cells' noise already sets most of the jitter at slow.
