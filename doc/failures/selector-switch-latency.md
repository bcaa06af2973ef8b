# Switch latency of the selector and clkmux

The mux bench at tt (schematic) takes up to 3.2 output periods from the raised clock flag to the first output rising edge that lines up with loop B, with B 62.5 ps behind A. The specification allows three periods for the whole chain from a strike, and the strike sensor needs about 0.6T of that, so this is not met yet.

The time adds up from these parts at 4 GHz: 0.64T from the flag to the request latch (the 77 ps window plus six gates), up to 1T waiting for the next edge of the healthy clock, 0.25T of resolve time for a metastable sample, about 0.75T through the matched delay, clkmux and outbuf, and up to 1T more because the output shows the healthy clock's first rising edge one period after the handover when the true polarity is picked. Offsets that pick the complement (B 125 to 250 ps behind A) finish in 2.1 to 2.2 periods.

Two changes would bring it inside the budget, and neither is built yet. Retiming on both edges of the healthy clock halves the wait, because the polarity rule works the same at a falling edge with C and /C swapped. Taking the window from its present 77 ps down to the 60 ps floor and cutting the gates behind it saves about 0.15T.
