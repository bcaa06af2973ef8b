# vco bench start and step with the gate bank

With the gate-capacitor bank the vco bench's operating point failed for a few band and vctrl pairs at slow (two ring nodes held by .ic, 1e14 ohm shunt, default solver). About one pair in ten ended in "Transient op failed, timestep too small", after warnings of a singular matrix at the internal drain and thermal nodes of the bank devices (vco bench, slow, schematic). The failing pairs moved with every change of shunt, pivot tolerance or start, and a plain operating point of the same deck converged.

We ran the 32 operating points of the sweep at slow in each of several setups. One held ring node with KLU and a 1 Gohm shunt, as the lock bench starts, failed none of them, and so did a 1.5 fC kick with KLU. The vco bench now holds r0p at vdd with KLU and a 1 Gohm shunt. A power-up from zero (uic) also started every pair, but the replica loop then took several ns to settle at vctrl 0.25 V, which would have tripled the bench's time.

The transient then stopped with "Timestep too small" at fast and tt near 0.7 ns at a 2 ps maximum step, naming a band line or vctrl. A 1 ps maximum step ran the same pairs through, so the vco bench holds 1 ps in every run. It takes 2.5 to 3.4 CPU minutes a corner at 1 ps on a loaded machine.

The whole loop is as fragile. The lock deck's start (one ring node held, KLU, 1 Gohm shunt) failed its operating point at slow for bands 13 and 3, with these cells and with the previous ones, and at fast for band 13 with the final bank sizes. At fast the same deck converged once the ring node was not held, or without KLU. At tt the loop ran 5 ns from that start at a 2 ps step without a stall (operating point and short transients only, schematic). No start that converges at every corner and band has been found for the loop. A power-up from zero (uic, vbn preset) started six vco bench points that had failed, at the cost of the bias settling time.

We also tried a 2 ps step with trap damped by xmu = 0.4, and the bank built from 105 nm gates with four times the fins. Both still stalled at fast.

A 2 ps maximum step was tried again on the present cells, at fast and -40 C, with the deck unchanged otherwise. The first run (band 15 at 0.25 V) stopped at 0.631 ns with "Timestep too small", naming node vctrl, so the deck gave no figure (vco bench, fast, -40 C, schematic). Since signoff voids a deck run on any ngspice error, the deck cannot fall back to 1 ps for a run that stalls, and it stays at 1 ps.
