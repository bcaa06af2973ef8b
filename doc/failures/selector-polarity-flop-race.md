# sel moving without pol

In the full mux sweep at tt (schematic) three of 82 handovers moved sel but not pol, and the tile clock showed 35 to 82 ps half-periods. Each time the request reached the side's sample latch late in its pulse. The sel flop then saw its steering signal in time and the polarity flop did not, first because the polarity flop was steered by go through one more gate (a NAND and an inverter), and after that was fixed because its data passed three pass gates in series and the master did not follow before it closed.

Both flops are now steered by the same go through identical pass gates, and the polarity flop's data (t xor x) is buffered by two inverters, so a late request is taken by both flops or by neither. The next sweep at tt had no such case.
