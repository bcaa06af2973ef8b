# Bandwidth below 5 MHz at the slow corner

The model bench at slow gave a least bandwidth of 4.13 MHz at N = 16 (model, from the slow characterisation), against the 5 MHz limit. The pump table's code 3 delivered 14.2 µA at the 4.0 GHz lock point (0.479 V, 0.665 V supply), where the reference across the scaled resistor asks for 16.7 µA, and KVCO in band 15 there is 2.45 GHz/V. Code 15 gave 45.9 µA where 66.7 µA is asked, so the droop grows with the code.

The pump source loses its headroom near the top of the range at 0.665 V, which is fault F6 of the first loop still in place, and the lock point sits near the top because band 15 barely reaches 4.0 GHz at slow. Both are for the ring-and-pump designer: headroom in the source at 0.48 V and 0.665 V, and a faster top band so that 4.0 GHz locks lower in the range. The table proposal from the model (python3 -m isetwin.model with the three fit files) then sets the code by N.
