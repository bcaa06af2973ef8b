# Whole-IP operating point from the ring's balance point

The first cycles deck held only one node of each ring (r0p at vdd) with `.ic`, as the single-loop lock deck does. The operating point then did not converge at tt (schematic). Dynamic and true gmin stepping, source stepping and the transient operating point all failed, with node voltages running off to kilovolts. The ring alone with its bias, d2s, delay line and strike sensor failed the same way in a short probe deck (tt, schematic), so the cause sits in the ring and not in the selector or the multiplexers. The kit inverter on clk_ctrl was ruled out as well, because the operating point converges with it once the rings are fixed.

We now hold two stages of every ring apart, r0p and r2p at vdd and r0n and r2n at vdd - 0.3 V, as the vco bench does. The whole-IP operating point then converges in about 30 s of CPU at tt. Both whole-IP benches and the probe ring inside the cycles bench use this start.

The first CI run showed that the node shunt changes this again. With a 1 Gohm shunt on every node
(`rshunt`, needed by the counters at the fast corner) the switchover deck's operating point failed at
tt, and without it the deck failed at fast, while slow converged with the shunt. Adding the 10 uV node
tolerance of the lock bench on top broke the cycles deck at tt as well. Each combination was checked
on the operating point and the first 20 ps (switchover and cycles decks, all three corners,
schematic). The switchover deck sets the shunt from a parameter, 1 Gohm at slow and fast and none to speak of
(1e15 ohm) at tt. The cycles deck runs without it. With the shunt its tt run started 40 ps off
instead of 22 ps. We take this to come from the shunt loading the band bank's floating switch nodes,
which moves the ring off its Vctrl preset, but the cause was not separated. At 40 ps the locked pulse passes the pulse detectors'
threshold, the armed loops gate their own pumps, and 8 of 18 judged cycles read a pump charge of the
wrong sign (cycles bench, tt, schematic, first CI run).
