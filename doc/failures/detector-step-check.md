# Maximum time step of the detector bench

The detector bench runs at a 1 ps maximum step. We tried 2 ps twice at tt, running the whole bench (the shared strike run and the lone clock detectors) with nothing else changed.

With the first strike shape (a 0.1 ps rise), every strike's flag time was compared with the 1 ps run of the same bench:

| step | CPU (s) | largest flag difference | strikes over 1 ps | strikes caught in one run only |
|---|---|---|---|---|
| 1 ps | 292 | - | - | - |
| 2 ps | 167 | 5.3 ps (pull-down at 13/16, 47.2 against 52.5 ps) | 14 of 32 | none |

The 2 ps run saved 43 % but moved 14 of the 32 flags by more than 1 ps. Part of that spread is the strike's charge, which depended on where the time grid fell (see the note on shared strike runs), and a coarser grid makes that worse.

With the present strike shape (a 1 ps rise), the 2 ps run stopped at the bench's charge check: the strike at 9.38 ns delivered 4.916 fC, 1.7 % short of 5 fC, because a 2 ps step cannot follow a 1 ps rise.

2 ps fails at tt both times, so slow and fast were not run at 2 ps and the bench stays at 1 ps. All runs are schematic, tt, with CPU from ngspice's own time on a shared machine.
