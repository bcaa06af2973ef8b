# Cycles run at fast on a 3 ps step

The cycles bench moved to a 3 ps maximum step, which matched 2 ps at slow. In the sign-off run at
fast the whole-IP run stalled at its powered-up start (time step too small at 39.6 ps, node band_a0)
at every Vctrl nudge, so the bench gave no figure and lock_count, lock_correction and lock_quiet had
no fast value.

The fast corner now keeps the 2 ps step the other whole-IP decks use (``STEPS`` in
``benches/cycles.py``). A single-bench run at fast with that step got past the start and was still in
its 45.6 ns transient after 30 CPU minutes when this was written, so its figures are not known yet.

## The start at 3 ps on the current cells

The bench at fast with 3 ps everywhere (its own code search at 3 ps gave Vctrl 0.34926 V from the
long ring run) stalled again at every nudge, at 39.59 ps with the trouble now at node refin, after
singular matrices at the strike sensors' inner nodes (m2, e2) and at an inner node of a bank device
of ring stage 2. We ran the same deck for its first 0.1 ns with one thing changed at a time
(cycles deck, fast, schematic):

| change | start |
|---|---|
| none (first step 0.3 ps) | stalls at 39.59 ps |
| itl4 100 or 400 | stalls at 39.59 ps |
| held ring stages' low side at vdd - 0.25, 0.28, 0.29, 0.31 or 0.32 V | stalls at 39.59 ps |
| held ring stages' low side at vdd - 0.35 V | gets through |
| tstep 1 ps with tmax 3 ps (first step 0.1 ps) | stalls at 39.75 ps |
| tstep 2 ps with tmax 3 ps (first step 0.2 ps) | gets through |
| the 2 ps run's deck (Vctrl 0.348858 V) at 3 ps, stopped at 0.1 or 0.2 ns (first step 0.1 or 0.2 ps) | gets through |
| the same deck stopped at 45.6 ns (first step 0.3 ps) | stalls |

The stall depends on the first steps of the powered-up start far more than on Vctrl or the ring's
held phase, and it is not monotonic in the first step, since 0.1 ps stalled where 0.2 ps got
through. With a 2 ps tstep and tmax 3 ps the whole bench at fast got through the start, and then
stalled at 21.05 ns, 40 ps after the sixth reference edge, with a time step too small at node refin
again (cycles bench, fast, schematic, about 14 minutes into the run). The next Vctrl nudge (+0.2 mV)
ran the whole run again and stalled at 21.04 ns, and we stopped the bench during the third. A stall
this late costs more than the 2 ps run it was to save.

The fast corner therefore keeps the 2 ps step. The bench at fast with 2 ps (current tree, one worker
on a loaded machine) gave 0 count errors, 0 wrong-sign cycles and 0 switchovers with 16 cycles
judged, 12.505 mW, a static phase error of 1.44 ps and a reference spur of -71.0 dBc (Vctrl ripple
39.6 µV). The run took 22,963 points and 2,467 s of CPU, the code search 536 s, and the bench
3,015 s and 50.8 minutes of wall.
