# Band set misses 2.5 GHz with slow devices and low R

The ring's current is set through vcobias's resistors (the 0.41 kohm pedestal and the 0.27 kohm degeneration), so the whole band set moves with R. The three corners pair slow devices with R 20 % high and fast devices with R 20 % low, which keeps the bottom of band 0 below 2.5 GHz (2.23 GHz at slow and 125 C, vco bench, sign-off run, schematic). Crossing them lifts it by about a quarter.

## Case

Slow devices at 0.665 V and 125 C with R and C 20 % low (rscale = cscale = 0.8). The loop's own netlist with the pump and filter taken out (and the counter, PFD and pulse detector, which hang behind the d2s and the TSPC), Vctrl from a source, N = 16, the clock outputs loaded as in the IP. This ran as a deck outside the committed vco bench (schematic).

| crossing | band | Vctrl 0.25 V | search point 0.299 V | Vctrl 0.5 V |
|---|---|---|---|---|
| slow devices, R and C 20 % low, 125 C | 0 | 2.80 GHz | 2.85 GHz | 3.03 GHz |
| fast devices, R and C 20 % high, 0.735 V, -40 C | 15 | | | 4.02 GHz |

At the first crossing the band search at N = 10 would end in a calibration failure. At the second the top still reaches 4.0 GHz, by 0.5 %.

## Fix

Not mended. The ring's current must track the devices rather than the resistor, or the band set must reach further down, so that band 0 holds 2.5 GHz at this crossing without losing the top at the other. `crossed-corners` stays in `signoff/pending`.
