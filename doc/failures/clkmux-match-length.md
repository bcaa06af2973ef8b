# Length of the matched delay in clkmux

The switch must land at the instant that was sampled, so the copy of the selector's path in each clkmux input must equal the time from the sampled instant to the decode's enable. With a 40 kohm resolve stage in the copy, the copy took 105 ps while the selector took 120 ps from the sampled instant to sel, plus one decode gate (mux bench debug run, tt, schematic). An edge of the old clock just after the sampled instant then still reached the output before the switch.

The copy's resolve stage is now 60 kohm, which gives 114 to 119 ps against 114 ps plus the decode gate. The sample itself is taken 10 to 15 ps after the healthy clock's edge (debug run, tt), which puts the half-periods across a handover between about T/2 - 15 ps and T - 10 ps.
