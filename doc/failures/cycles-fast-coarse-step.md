# Cycles run at fast on a 3 ps step

The cycles bench moved to a 3 ps maximum step, which matched 2 ps at slow. In the sign-off run at
fast the whole-IP run stalled at its powered-up start (time step too small at 39.6 ps, node band_a0)
at every Vctrl nudge, so the bench gave no figure and lock_count, lock_correction and lock_quiet had
no fast value.

The fast corner now keeps the 2 ps step the other whole-IP decks use (``STEPS`` in
``benches/cycles.py``). A single-bench run at fast with that step got past the start and was still in
its 45.6 ns transient after 30 CPU minutes when this was written, so its figures are not known yet.
