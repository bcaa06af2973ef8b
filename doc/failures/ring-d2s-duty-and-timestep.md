# d2s duty cycle and trap time-step stall

The first d2s coupled each ring node through 20 fF into an inverter biased at its own trip point by a 100 kohm feedback resistor. At tt in a development deck of the ring at 3.85 GHz (schematic) its outputs had 48.1 % and 51.4 % duty. The self-bias settles at the mean of the ring waveform, and the symmetric-load waveform spends longer near vdd than near its low level, so the trip point sits above the differential crossing. A stronger cross-coupled pair pulled the outputs together but latched and divided by three at three fins.

The same d2s also stalled the vco bench at tt with "timestep too small" in its first few hundred picoseconds whenever the maximum step was near 9 ps. The bench ran once the d2s was left out, and also with the d2s kept and the maximum step at 2 ps or less.

The d2s is now two mirror-load amplifiers with swapped inputs, followed by inverters and a weak cross-coupled pair. Its duty cycle is 50.5 % to 51.9 % over every band at tt (vco bench, schematic). The new d2s stalled trap in the same way at 9 ps steps, so the vco bench holds its maximum step at 2 ps in every band, because the d2s edges are as fast in band 0 as in band 15.
