# Selector polarity after a return from the complement

The first selector took the new polarity from the sample of the old clock alone. That is right only when the old polarity is 0. A handover from A to B at 218.75 ps offset correctly picked /B, but the return from /B to A at the same offset picked A where /A was needed, and the tile clock showed a 37 ps (14.8 %) half-period (mux bench, tt, schematic).

The new polarity now keeps the output's present level. At the edge of the healthy clock C the old clock F is sampled, and the new pol is the one for which C's new level equals F xor pol_old. In the selector each side keeps a polarity flop t, and pol is ta xor tb, so the side that takes the output toggles its t when the sample of F differs from C's new level. The old polarity enters through the other side's flop, and the sel and pol flops of a side act on the same edge. The mux bench sweeps handovers in both directions from both polarities and checks that every kind occurs.
