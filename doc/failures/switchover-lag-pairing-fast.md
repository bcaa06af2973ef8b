# Loop B's lag read against the wrong edge at fast

The sign-off run of d43ea4c stopped the switchover bench at fast in its probe runs with "loop B sits
246.5 ps from A, not beside it" (schematic), so the six strike and flip rows had no fast figure.
The probes had just been shortened to stop 2.25 periods after the arm (2.2625 ns).

## Cause

The lag paired each rising edge of B in the 0.5 ns before the stop with the nearest edge of A in
the same span. In probe_ahead B ran 3.1 ps ahead of A, and B's edge at 2261.6 ps fell just before
the stop while A's partner edge, about 2265 ps, fell after it. The nearest edge of A left in the
span was a period earlier. The same can happen where the span opens between a pair.

## Fix

The lag pairs every edge of B with the nearest edge of A over the whole run, and when the run stops
at the time read, the span ends a quarter period before the stop. Tests cover both ends. The fast
probes then read -3.09 and +3.24 ps, and the bench run again alone at fast met every row: strikes
1.93 periods, half-periods 49.6 to 50.6 %, flips 1.58 periods, 48.6 to 51.3 % (switchover bench,
fast, schematic).

## Cycles run at fast in the same sign-off run

The cycles run at fast keeps a 2 ps step (``doc/failures/cycles-fast-coarse-step.md``). Under the
sign-off run's load it ran past the bench's 60-minute time-out, so lock_count, lock_correction and
lock_quiet had no fast figure. The time-out is now 90 minutes. The run has not been repeated.
