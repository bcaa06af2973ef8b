# Ring range at the slow corner and the linear bank

The first ring reached only 4.09 GHz at slow (band 15, vctrl 0.5 V) and 3.84 GHz with the wire loads doubled, while its lowest band ran down to 2.30 GHz at fast (vco bench, schematic). The plan asks for at least 4.4 GHz at slow and at most 2.25 GHz at fast. Moving capacitance from the fixed load into the bank does not get there with ideal capacitors. The whole load was scaled by cscale, so the ring spread 2.1 to 1 from fast to slow, and the band set had to span about 4.2 to 1 at one corner. A binary bank adds the same capacitance at every code, so its step near the fast end is (span - 1)/15 of the node. At slow that step came to about 17 %, larger than the 15 to 17 % span of a band, and the top bands could not overlap.

Most of each node's load is now the gate capacitance of slvt nmos devices. A fixed gate capacitor (16 fins, 220 nm) carries the node, and each bank unit is a 420 nm gate with its source and drain on the band line. A low band bit inverts the channel under the ring's swing and adds the unit, and a high bit depletes it to about 5 % of its value. The gate oxide of the kit is thinnest at ff and thickest at ss, so the gate load grows exactly where the devices speed up. A small ideal capacitor (1.8 fF) is kept on each node to balance the top band between slow and fast.

With the gate load the ring spreads by about 1.05 from fast to slow, and the band set only needs about 2.3 to 1. The step near 4 GHz falls to 6 to 8 % of frequency at every corner (vco bench, schematic):

| corner | lowest (GHz) | highest (GHz) | overlap (%) | band at 4 GHz | span S (%) | step D (%) |
|---|---|---|---|---|---|---|
| tt | 1.91 | 4.98 | 65 | 13 | 18.5 | 6.8 |
| slow | 2.09 | 4.78 | 59 | 13 | 14.0 | 5.9 |
| fast | 1.73 | 5.00 | 65 | 14 | 21.9 | 8.8 |

With every wire load doubled the slow corner still reaches 4.71 GHz.

The bank has no switches, so the bank holds as many devices as before (eight) and eight fewer nodes. The two fixed gate capacitors bring each delaycell to 17 devices.
