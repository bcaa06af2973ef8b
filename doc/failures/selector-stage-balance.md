# Rise and fall of the selector delay stages

With 2 fins of pmos in the output inverter of each RC stage, the clock-to-sample path of the two-edge selector was 41 to 45 ps for a rising clock and 52 ps for a falling one (mux bench debug run, tt, schematic). The sample was then taken at a different delay after each kind of edge, and a handover could land up to 11 ps away from the instant clkmux assumes.

A 3-fin pmos balances the threshold against the slow RC edge, and the path is now 47.8 and 48.1 ps for the two edges. clkmux uses the same stage, so its copy of the path keeps the same balance.
