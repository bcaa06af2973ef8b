# Strike sources that missed their charge

The lock and switchover benches drove their strikes with an exponential current source that rose in
0.1 ps, held 0.5 ps and decayed with 15 ps, its peak scaled so that the pulse carried the charge.
ngspice places no time point at the source's corners, so at a 2 ps maximum step the rise fell between
time points and the charge the circuit got depended on where the grid fell. Read back from the time
points of the previous sign-off run's switchover decks at slow, the 5 fC strikes delivered 5.03 to
5.20 fC, and the flip run at 62.5 ps 5.20 fC. The detector bench saw 4.90 to 5.09 fC at a 1 ps step
(``doc/failures/detector-shared-runs.md``).

## Fix

``isetwin.stimulus`` writes each strike as a piecewise-linear current with a 1 ps rise and a vertex
every picosecond of the 15 ps decay, out to six time constants, with its peak scaled so that the
vertices carry exactly the charge. ngspice puts a time point at every vertex of a PWL source, and the
trapezoidal rule integrates a straight segment exactly, so the charge no longer depends on the step.
A 5 fC strike into 1 pF gave 5.0007 mV at a 2 ps step (scratch deck, tt). The lock bench's ring and
filter strikes and every switchover fault now use it (tests/test_stimulus.py,
tests/test_lock_figures.py). The lock bench at slow then read 15.8 % and 4.5 % for the ring and filter
strike comparison, against 13.0 % and 6.3 % with the old source on the same cells (schematic).
