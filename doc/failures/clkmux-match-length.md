# Length of the matched delay in clkmux

The switch must land at the instant that was sampled, so the copy of the selector's path in each clkmux input must equal the time from the sampled instant to the decode's enable. With a 40 kohm resolve stage in the copy, the copy took 105 ps while the selector took 120 ps from the sampled instant to sel, plus one decode gate (mux bench debug run, tt, schematic). An edge of the old clock just after the sampled instant then still reached the output before the switch, and the output showed a runt.

A switch that lands a little early is harmless, because the healthy clock has already made its edge and the old clock's next edge only comes earlier. One that lands late lets the old clock's edge through. The copy now has a 70 kohm resolve stage and two more inverters, 128 to 129 ps against 116 to 117 ps plus about 6 ps of decode gate in the selector (debug run, tt), so the switch lands about 6 ps early. The sample is taken 14 to 15 ps after the healthy clock's edge at tt, which leaves that much room.
