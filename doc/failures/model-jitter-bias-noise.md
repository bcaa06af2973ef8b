# Jitter estimate above the limit, set by the ring bias and the ring cells

The model bench's jitter estimate at 4.0 GHz and the slow corner, 1 to 125 MHz, came to 11.1 ps rms against the 5 ps limit with the first ring (band 13, pump code 11). Nearly all of it came from the ring. The ring bias gave 9.6 ps, the ring cells 5.4 ps, and the pump and the filter resistor 0.8 ps each (model estimate).

## Cause

The bias noise reaches the ring's frequency through the measured slopes to vbn and vbp (9.5 and -4.9 GHz/V at slow). About three quarters of it came from the replica OTA in vcobias. Its input pair ran at 2.7 uA with 21 uS, and the mirror had the same transconductance, so the OTA's white noise on vbn was about 45 nV/sqrt(Hz). That noise is flat up to the replica loop's bandwidth, near 130 MHz, so the loop bandwidth of 6 to 7 MHz removes little of it. The reference (Rped, Nvi, Nrl1, Nrl2) and the replica half-cell gave most of the rest.

The ring cells' own noise is set by the node charge. At 2.8 fC (Vswing times Cnode at slow) their free-running phase noise was -75 dBc/Hz at 1 MHz, about 10 dB above what the 2.5 ps target needs. The count of that noise was checked first and corrected slightly (a note of its own covers the node-by-node count).

## Fix

The reference and the replica now run at four times the ring stage's current with every device scaled alike, so every bias voltage stays where it was, and the OTA is 24 times wider at 24 times the current (48 fins in the pair and tail, 24 in the mirror). The replica loop is faster than before and stays well damped. With the ring held, a 30 mV vctrl step settles vbn to 2 % in 0.32 ns at slow (2.8 ns before) and 0.11 ns at fast, without overshoot. The ring stage has twice the current and twice the node capacitance, every device and capacitor doubled, so the frequency and swing stay and the node charge is 5.5 fC at slow (2.8 fC before). The bands move up by 1 to 2 % because the wire and sensor loads did not double.

The larger node charge halves a strike's voltage excursion, so we checked the strike sensor with 5 fC (15 ps time constant) into r0p at eight phases of the cycle at slow, ring and sensor alone. trip reached vdd at every phase, as before, and r0p fell to 0.20 V instead of 0.08 V. The switchover bench at slow (whole IP, schematic) with attempt 4 gave these figures, against those of the sign-off run.

| figure at slow | first ring | attempt 4 |
|---|---|---|
| strike_half_min_pct | 35.1 | 44.6 |
| strike_half_max_pct | 69.5 | 91.0 |
| strike_periods (pull-up strikes still set no flag) | 8.0 | 8.0 |
| pull-down strike periods, peak and null | 2.64, 2.91 | 2.65, 2.40 |
| flip_periods | 2.83 | 3.05 |

The smaller phase step of a strike lengthens the shortest half-period. The flip moved because its fixed time now lands 0.19 T later in the clock cycle, so sel rises 2.28 T after the flip instead of 2.06 T. The first cells with the flip moved 47.5 ps earlier, to the same place in the cycle, give 3.02 periods, so the flip row depends on the flip's timing within the cycle, which the bench does not sweep.

The cost is power. The cycles bench at tt (whole IP, schematic) measures 7.87 mW against 3.44 mW with the first cells, and its count, sign, switchover, static phase (3.1 ps) and spur (-65.5 dBc) figures stay met. The lock bench at slow (one loop on transistors) settles to 3.2 ps from a 0.2 ns phase error, drifts 1.1 ps and agrees with the model within 6.8 % of the step.

## Attempts

Every figure is from the model bench (model estimate from schematic device noise) or the vco bench (schematic). Jitter is at slow, ring-cell figures by the weighted sum. Empty cells were not run.

| | design | jitter (ps) | ring cells | ring bias | pump | filter R | bandwidth (MHz), phase margin |
|---|---|---|---|---|---|---|---|
| 1 | first ring and bias (sign-off run) | 11.06 (11.15 weighted) | 5.37 (5.54) | 9.61 | 0.78 | 0.78 | 6.08 to 10.80, 64.1 deg (slow to fast) |
| 2 | reference and replica four times wider, OTA 32 times | 6.06 | 5.54 | 2.19 | 0.78 | 0.78 | 6.10 to 6.80, 67.2 deg (slow) |
| 3 | ring stage doubled, OTA 16 times, replica and reference twice the new stage | 4.86 | 3.82 | 2.73 | 0.91 | 0.81 | 6.61 to 6.86, 67.1 deg (slow); 8.36 to 9.00, 65.7 deg (tt) |
| 4 | as 3, OTA 24 times, replica and reference four times the new stage | 4.55 | 3.82 | 2.15 | 0.91 | 0.81 | 6.61 to 6.86, 67.1 deg (slow); 8.36 to 9.00, 65.7 deg (tt); 10.14 to 10.79, 64.1 deg (fast) |

| | range_low (GHz) slow, tt, fast | range_high (GHz) slow, tt, fast | band_overlap (%) slow, tt, fast | Vswing times Cnode (fC) slow, tt |
|---|---|---|---|---|
| 1 | 2.090, 1.909, 1.729 | 4.784, 4.983, 4.997 | 59.2, 64.9, 65.4 | 2.79, 4.03 |
| 2 | vco bench stopped at slow | | | 2.79 |
| 3 | 2.111, 1.924, 1.739 | 4.881, 5.071, 5.071 | 58.6, 64.4, 65.0 | 5.47, 7.92 |
| 4 | 2.111, 1.924, 1.740 | 4.881, 5.071, 5.071 | 58.6, 64.4, 65.0 | 5.47, 7.91 |

In attempt 2 the vco bench stopped at slow. The transient operating point at its lock point (band 13, vctrl 0.3963 V) failed after the band sweep, while the same point runs through from a fresh start. With the OTA at 16 times, and later at 24 times, the whole sweep runs through at every corner. The first model run of attempt 3 stopped in the same way in the bias-slope run, so the ISF and bias-slope runs now try each of the ring's starting states in turn, as the characterisation does.
