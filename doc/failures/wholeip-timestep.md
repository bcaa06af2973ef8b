# Whole-IP transient stops at the first clock edge

With a 5 ps maximum step the whole-IP cycles deck stopped with "Timestep too small" exactly at the rings' first d2s output edge (tt, schematic). This was at 0.26 ns with a stand-in clock detector and at 0.75 ns with the real clkdet. ngspice named a pin driven from an ideal source as the trouble node (refin behind its 50 ohm, or band_a0 behind 1 kohm), but nothing was switching there. Gear integration and a looser vntol (10 uV) stopped at the same instant, and so did the deck with the selector and both multiplexers taken out. The ring alone with its d2s ran through with the same 5 ps step, so the failure needs the loads of the whole loop.

With a 2 ps maximum step the same deck runs past that edge, and both whole-IP benches now use `.tran 2p`. They also allow 40 Newton iterations a time point (`itl4=40`), as the lock bench does against the same symptom later in a run. A whole-IP run then costs about 50 s of CPU a nanosecond at tt.
