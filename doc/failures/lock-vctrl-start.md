# Lock bench: Vctrl preset from the open-loop tuning curve

The first lock run that reached its end (lock bench, tt, schematic, 120 ns) started Vctrl at 0.340 V,
read off the vco bench's band 13 between its two control points. In the closed loop the ring settles at
0.357 V for 4.0 GHz, so the start was about 70 MHz slow. The phase error grew from 194 ps to 295 ps
before the integral path caught up and was still 142 ps at the end, against 50 ps.

The phase-domain model, given the same 17 mV offset, 20 uA and 3.9 GHz/V, gives the same sequence
within 6 ps over the whole run (199, 236, 260, 275, 285, 292 ps against 194, 232, 258, 277, 289, 295 ps),
so the loop itself behaved as designed and only the preset was off. The fix is to preset Vctrl at the
closed-loop value, 0.357 V at tt.
