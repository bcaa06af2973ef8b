# Band grid at fast on a 3 ps step

The model bench's band grid moved to a 3 ps maximum step with a correction to 2 ps. At tt and slow
every point that ran at 2 ps also ran at 3 ps. At fast, 13 or 14 of the 62 grid points stopped part
way with "Timestep too small" (node vctrl, 0.29 to 1.39 ns), after their operating point had been
found, and more points failed their first time step than at 2 ps.

The retries then walked through the other starting states at 3 ps before reaching 1 ps, so the fast
bench retried 60 runs against 27 at 2 ps and took 1134 s of CPU against 1163 s (model bench, fast,
schematic). A point that stops part way now runs its own start at 2 ps first, and the step
correction takes every point at the step it ran at. With that the bench retried 54 runs and took
1121 s, and every printed figure stayed within 0.2 % of the 2 ps bench apart from retune_us (0.884 to
0.868 µs).

The fast grid therefore still costs about what it did. Eight points at slow, run side by side with
the old and new timing, showed that a 3 ps time point costs 39 % more CPU than a 2 ps one, so the
3 ps step saves little anywhere. Running the grid at 2 ps with the new settle was not tried yet.

## The grid's start

The retries at fast came mostly from the grid's starting state. From the first start (two ring nodes
held, the default solver, a 1e14 ohm shunt), 19 of the 64 grid and end points failed their first
time point and 14 stopped part way, and their retries took 54 runs and 426 of the characterisation's
1007 CPU seconds (model bench, fast, schematic, one worker). The grid now starts from one held node
with KLU and a 1 Gohm shunt, the vco bench's start. No point failed its first time point, 19 stopped
part way at 3 ps and ran through at 2 ps from the same start, and the characterisation took 526 s.
The largest change of a band frequency was +0.036 % (band 7 at 0.25 V), and bands 8 to 15 moved by
under 0.005 %.

At tt the new lock point's Vctrl (0.333425 V) then failed the node capacitance runs' operating point
from the first start, both runs at once, which stopped the bench. Those two runs are now retried from
the other starts like any failed ring point.
