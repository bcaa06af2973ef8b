# Jitter estimate above the limit, set by the ring bias

The model bench's jitter estimate at 4.0 GHz (band 13, N = 16, pump code 3) came to 8.0 ps rms from 1 to 125 MHz at tt (model, from the first development run), against the 5 ps limit and the 2.5 ps target. The ring bias contributed 6.8 ps, the ring cells 4.0 ps, the filter resistor 0.9 ps and the pump 0.25 ps.

The bias noise was read as ring frequency through the measured slopes of the ring to vbn (17.8 GHz/V) and vbp (-7.1 GHz/V) at tt, so noise on the two bias lines adds with its sign. About three quarters of it comes from the replica OTA (Noa, Nob, Nma and Nmb in vcobias), whose small, low-current devices see the whole tuning gain. It stays flat up to about 100 MHz, the bias loop's bandwidth, so the loop's 8 MHz bandwidth removes little of it.

The fix belongs in vcobias: lower the OTA's noise (wider devices and more current in the input pair and mirror) or band-limit vbn well below 125 MHz while keeping the replica's settling, then run the model bench at slow again. The ring cells alone (4.0 ps) also leave little room under 5 ps, so more node charge (Vswing times Cnode, now 3.5 fC) is the other lever.
