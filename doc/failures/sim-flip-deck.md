# Flip deck: start and time points

The flip deck (`benches/flip.py`) holds both loops' PFDs, pulse detectors and pumps, the selector,
clkmux, divmux and outbuf, with the loops' clocks replayed from one recorded ring period. Two things
went wrong on its first trials (flip deck, tt, schematic, two flip cases and the reference loss).

The operating point failed with `.ic` values on the selector's latches and the PFDs' flops
(dynamic gmin, true gmin and source stepping, with and without a 1 Gohm node shunt). The deck now
starts powered up from the `.ic` values with the supply ramping in 20 ps, as the mux deck does. The
flags are cleared before the first case, so the start leaves nothing behind.

Every vertex of a PWL source is a breakpoint, and ngspice cuts its step tenfold after each one. With
the recorded clk and clkb each on its own vertices (29 and 28 a period, 2 mV from the record) the run
took 8825 time points for 5.5 ns, a median step of 0.25 ps under a 2 ps limit, and 287 s of CPU.
With both traces on one set of vertices that keeps each within 5 mV (21 a period for clk alone, 39
for both) it took 6330 points. The flip currents have a vertex every 3 ps in their tail instead of
every 1 ps for the same reason; the vertices still carry exactly 5 fC.

A full sweep at slow (16 cases a transient, 25 ns) then cost 1045 and 1123 s of CPU for the UP and
DN runs and 58 s for the recorded ring.
