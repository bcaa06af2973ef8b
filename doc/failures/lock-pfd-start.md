# Behavioural lock: PFD starts with UP asserted

The first behavioural lock run (transistor PFD, pump and filter around the behavioural oscillator,
tt, schematic) began with a 1.7 ns phase error although Vctrl started at its lock value. The operating
point left the PFD's UP flop set, so the pump charged C2 for 3.8 ns before the first reference edge and
moved Vctrl by far more than the lock range.

Fix: the PFD is held in reset until just before the first reference edge, as the counter's `rstdiv`
does in the IP. The run then started at 178 ps and settled to 5 ps (behavioural lock bench, tt).
