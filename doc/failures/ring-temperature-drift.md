# Band drift over temperature

The band search needs the span S and step D of the bands near 4 GHz to leave S - D of at least twice the trial's 1 % resolution plus the drift of the lock point over temperature. The vco bench holds the band and vctrl of each corner's 4 GHz point and runs them again at -40 and 125 C. The ring then runs 14.9 % (slow), 16.6 % (tt) and 19.1 % (fast) of 4 GHz faster when hot, while S - D is 8.1 %, 11.7 % and 13.2 % (vco bench, schematic). The first loop's ring drifted by 15.5 % over the same range at tt (band 13, vctrl 0.35 V, development deck), so the gate bank did not cause it.

The ring's pedestal current is Vbp/Rped with an ideal resistor. When hot, the load devices need less Vsg, so vbp rises and the pedestal current grows, and the smaller swing speeds the ring further. No band rides this drift, which is why each loop's lock point is watched by the window comparator and the loops are retuned in turn. A pedestal with a falling temperature coefficient reduces it. We tried half of the pedestal as an rvt nmos with its gate at vdd in a deck of the ring at band 13 and vctrl 0.39 V (schematic):

| pedestal | -40 C (GHz) | 125 C (GHz) | drift | fast / slow |
|---|---|---|---|---|
| 3.6 kohm | 3.72 | 4.38 | 16.5 % | 0.97 |
| 7.2 kohm and 2 fins | 3.93 | 4.38 | 11.2 % | 1.06 |
| 7.2 kohm and 3 fins | 4.48 | 4.79 | 7.9 % | 1.12 |

The drift falls, but the slow (hot) corner falls behind the fast (cold) one again, the tail current rises, and the band set, Nvi and the pump table would all have to be set again. The design keeps the resistor pedestal for now.
