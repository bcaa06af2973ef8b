# Jitter estimate above the limit, set by the ring bias

The model bench's jitter estimate at 4.0 GHz and the slow corner (band 15, N = 16, pump code 3) came to 10.3 ps rms from 1 to 125 MHz, against the 5 ps limit and the 2.5 ps target. The ring bias contributed 8.1 ps, the ring cells 6.3 ps, the filter resistor 1.0 ps, the pump 0.5 ps and the ring's other loads 0.1 ps (model estimate, doc/plots/jitter_slow.png). A development run at tt gave 8.0 ps with the same split.

The bias noise was read as ring frequency through the measured slopes of the ring to vbn and vbp (17.8 and -7.1 GHz/V at tt), so noise on the two bias lines adds with its sign. About three quarters of it comes from the replica OTA (Noa, Nob, Nma and Nmb in vcobias), whose small, low-current devices see the whole tuning gain. It stays flat up to about 100 MHz, the bias loop's bandwidth, so a loop bandwidth of 4 to 8 MHz removes little of it.

The fix belongs in vcobias: lower the OTA's noise (wider devices and more current in the input pair and mirror) or band-limit vbn well below 125 MHz while keeping the replica's settling, then run the model bench at slow again. The ring cells alone (6.3 ps at slow) are also above 5 ps, so more node charge (Vswing times Cnode, 2.95 fC at slow) is needed as well. A wider loop bandwidth helps both.
