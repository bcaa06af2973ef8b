# Whole IP at slow runs out of Vctrl short of 4.0 GHz

At slow the band search ends on band 15, and the cycles bench's own ring runs put 4.0 GHz at Vctrl 0.490 V, 10 mV below the top of the control range (3.9976 GHz at 0.4902 V over the last 2.5 ns of a 5.6 ns run). In the whole IP started there, the rings ran at 4.009 GHz from 2 to 5 ns and then settled at 3.988 GHz, 0.3 % slow (cycles bench, slow, schematic). The loop pushed Vctrl up to 0.4918 V by 17 ns with no gain in frequency, so the ring is flat at the top of its range there. The phase error grew by about 12 ps a reference cycle, both pulse detectors flagged together at 17.4 ns, the selector took that for a lost reference and held both pumps, and 14 of the 22 judged cycles then read a pump charge of the wrong sign.

The ring's top band must reach past 4.0 GHz at slow with room to spare, as the plan's 4.4 GHz asks. Until it does, the slow corner cannot show lock at 4.0 GHz on transistors.
