# Whole-IP and loop starts

The whole-IP benches find their own band and Vctrl on loop A's ring, run under hold so that the pump is off and Vctrl stays at its `.ic` value, and then start the whole IP in lock. Both kinds of run failed to start in several ways (schematic, this branch).

The loop's operating point failed at tt for Vctrl held at 0.3473 V in band 13, after dynamic and true gmin stepping, source stepping and the transient operating point had all failed. 0.2800, 0.3470 and 0.3667 V converged. Gear integration, a different hold level for the ring and a nudged divider reset did not help. After the new selector, clock multiplexer and divided-clock multiplexer were merged, the same run failed at every Vctrl tried near 0.28 V and 0.366 V, with rshunt of 1e9, 1e12 or 1e14, without KLU, with more gmin and source steps, and with the bias nodes held. The multiplexers were not even instantiated there, so only the order of the netlist had changed. Holding the pulse detector's delay copies and flags at rest (the lock bench found the same) made 0.28 V converge but not 0.366 V. ngspice's transient operating point (`optran` with a 2 ps step over 1 ns) converged but dropped the `.ic` on Vctrl, which came out at 0.107 V.

We therefore no longer solve the loop's operating point. Every ring run and whole-IP run starts powered up (`uic`) from these values:

| nodes | value |
|---|---|
| Vctrl and C1 | the lock value |
| pump and ring bias (vbn, vbp and the nodes inside pump and vcobias) | a small operating point of one pump and one vcobias at that Vctrl and pump code |
| ring stages 0 and 2 (stages 1 and 3 of loop B in the switchover bench) | vdd and vdd - 0.3 V |
| divider reset | vdd, so the dividers wait for the first reference edge |
| pulse detector delay copies and flags | their rest levels, read from its netlist |
| selector latches, retiming flops and divmux flops | loop A selected, holds and freeze clear |

Every other node starts at 0 V and settles within the first nanosecond, before the flags are cleared at 1.6 ns. The ring then runs fast and slows down over about 1.5 ns while its bias settles (236 to 258 ps at tt), so the Vctrl fit reads the last 2.5 ns of a 5.6 ns run. The whole-IP run follows the same start, so the divider's first edge lands where the ring run put it.

A run can still stall at a d2s edge with "timestep too small" (fast, 3 ps step). Such a run is tried again with Vctrl moved by +0.2, -0.2, +0.5 and -0.5 mV in turn, and the bench fails if none gets through. 0.5 mV is under 2 MHz of ring frequency. The bench prints the Vctrl it used, and its log in the run folder lists every retry.
