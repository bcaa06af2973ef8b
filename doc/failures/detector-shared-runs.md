# Shared strike runs of the detector bench

The detector bench struck one ring 40 times, each strike in a transient of its own from t = 0 at a 1 ps step, with the two lone clock detectors simulated in every one of them. It cost 17.9 / 17.6 / 15.4 CPU minutes (tt / slow / fast, sign-off run). It now runs two transients a corner, both at 1 ps. The lone clock detectors run on their own for 4 ns without the ring. All 40 strikes share one transient of the ring with its strike sensor, delay line, clock detector and loads, which lasts 41 to 43 ns.

## How the shared run places its strikes

The ring runs clean up to 4 ns. Before each strike the run pauses (ngspice `stop`, `alter`, `resume`). It finds the ring's last rising crossing of r1p over r1n, clears the flags with a 40 ps pulse, and places the strike at its timing after the first ring edge that leaves at least 150 ps from the pause. The period comes from the last four clean periods before 4 ns. After a 5 fC strike the run goes on for four ring periods (two after 0.3 fC) to the next pause, which lands 3/16 of a period ahead of the next timing so that the strike's own phase jump cannot push the next one a whole period later. The signs alternate (pull-down at 0, pull-up at 0, pull-down at 1/16, and so on), for the reason given below.

The bench then reads every strike's timing back from the waveform, as the delay from the last ring edge before it over the clean period, and checks the charge that the circuit actually received. Every corner got its 16 timings in each sign within 0.27 ps of the plan:

| corner | ring period (ps) | largest timing error | widest gap between 5 fC timings (periods) | widest gap between 0.3 fC timings |
|---|---|---|---|---|
| tt | 259.22 | 0.10 ps | 0.0629 | 0.2505 |
| slow | 265.51 | 0.27 ps | 0.0626 | 0.2511 |
| fast | 253.83 | 0.08 ps | 0.0628 | 0.2503 |

The timings are 0, 1/16, ... 15/16 of the period at 5 fC and 0, 1/4, 1/2, 3/4 at 0.3 fC, in both signs. Each strike's own line in the bench's log gives its time, timing, flag delay and the state of the sensor's mean when it landed.

## The sensor's mean was still settling in the old bench

The strike sensor compares each pair's common mode with mref (about 25 mV above the ring's mean) and mlow (about 20 mV below it). Both start from 0 V and settle with a time constant near 0.4 ns (tt, read from a run with no strike). In a tt run with no strike, the one-period means of mlow were 452.2, 462.9, 468.4 and 471.3 mV at 0.82, 1.08, 1.34 and 1.60 ns, and 474.6 mV at 3.15 ns. mref went from 514.2 mV at 1.08 ns to 517.1 mV. At fast mlow read 493.7 mV at 1.05 ns against 501.6 mV at 3.5 ns.

The old bench struck between 1.0 and 1.26 ns, so mlow lay 7 to 12 mV (tt) or 4 to 8 mV (fast) below its settled level, and mref 1 to 3 mV. A low mlow widens the window on the pull-down side, so pull-down strikes were flagged late or missed. We reproduced the old result with the new deck and the old strike shape by placing each strike between 1.05 and 1.2 ns (fast): the pull-downs at 3/16, 4/16, 11/16 and 12/16 and the pull-up at 9/16 were all missed, as in the sign-off run. With the strike placed after 4 ns, the same four pull-downs were caught in 39 to 53 ps, and only the pull-up at 9/16 was still missed. The old bench's slowest flags (94.5 ps at tt and 121.3 ps at fast, both pull-downs at 13/16) come from the same cause. They now read 49.0 ps and 72.5 ps.

The shared run therefore makes its first pause at 4 ns, and the ring's clean stretch from 0.95 to 4 ns is judged for flags as before.

## Recovery after a strike

In two 5 fC strikes at tt the ring's phase moved by 13 and 14 ps. The ring period was back within 2 ps in the next period and within 0.1 ps in the one after, and trip was high only during the strike's own period. In all three shared runs ckf and trip stayed low from every clear to the next strike.

The sensor's mean is slower. A 5 fC strike moves the one-period means of mref and mlow by 2 to 3 mV, and they return with a time constant of about 1.7 periods (0.45 ns) at slow. After a pull-up at slow mlow read +2.08, +1.34, +0.84, +0.44, +0.31, +0.14 and +0.11 mV in the periods that followed. A pull-down moves it the other way. With three periods between strikes and the timings of one sign in a row, the offsets built up to 0.86 mV at slow. With four periods and alternating signs the worst offset at a strike was 0.32 / 0.45 / 0.22 mV (tt / slow / fast), against 12 to 16 mV between the clean common mode and the nearer edge of the window. The bench fails if a strike lands with mref or mlow more than 0.5 mV off its clean value, or with ckf or trip high between the clear and the strike.

## Strike charge

The strike current rose with a 0.1 ps time constant, which falls between 1 ps time points, so the charge the circuit received hung on where the time grid fell. Three runs of the same 5 fC pull-down at 12/16 (fast) received 4.90, 5.01 and 5.09 fC: alone after a 4 ns start, alone after an 8 ns start, and after a pull-up. The one that received 4.90 fC held trip high for only 11 ps, too short to set the flag, and was flagged only at 117.9 ps by a second trip pulse a period later. The other two held trip for 25 and 30 ps and were flagged at 47.4 and 44.8 ps. The strike now rises with a 1 ps time constant and starts its 15 ps decay 2 ps after onset, which carries the charge of 16 ps at the peak value. The bench checks that every strike delivers its charge within 1 %, summed over the simulator's own time points. The old bench had the same error, and its figures carry it.

## Shared against lone runs

Each lone run is the same deck with a single strike, placed after the same 4 ns clean start. The table gives the flag delay in ps (schematic, 1 ps step, present strike shape).

| corner | strike | shared run | lone run |
|---|---|---|---|
| tt | pull-down at 13/16 | 49.0 | 49.2 |
| tt | pull-up at 2/16 | 58.4 | 58.4 |
| tt | pull-up at 10/16 | 58.3 | 58.4 |
| slow | pull-up at 10/16 | 66.0 | 65.8 |
| slow | pull-up at 2/16 | 65.8 | 65.7 |
| slow | pull-down at 7/16 | 54.2 | 54.3 |
| fast | pull-down at 3/16 | 41.9 | 42.0 |
| fast | pull-down at 4/16 | 49.7 | 50.4 |
| fast | pull-down at 11/16 | 38.7 | 38.8 |
| fast | pull-down at 12/16 | 50.0 | 52.6 |
| fast | pull-down at 13/16 | 72.5 | 73.4 |
| fast | pull-up at 9/16 | missed | missed (trip peaks at 47 mV) |

Every strike caught in the shared run was caught alone and the reverse, and the delays agree within 2.6 ps. The pull-up at 9/16 at fast is a miss of the sensor itself, not of the bench.

## Figures and cost

| figure | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| freq_ghz | 3.8588 | 3.8577 | 3.7659 | 3.7664 | 3.9403 | 3.9396 |
| clean_flags | 0 | 0 | 0 | 0 | 0 | 0 |
| step_missed | 0 | 0 | 0 | 0 | 0 | 0 |
| strike_up_missed | 0 | 0 | 0 | 0 | 1 | 1 |
| strike_down_missed | 0 | 0 | 0 | 0 | 4 | 0 |
| strike_up_delay_max_ps | 57.0 | 58.4 | 63.8 | 66.0 | 68.0 | 65.3 |
| strike_down_delay_max_ps | 94.5 | 54.3 | 55.8 | 54.3 | 121.3 | 72.5 |
| small_strike_flags | 0 | 0 | 0 | 0 | 0 | 0 |
| CPU (min) | 17.9 | 4.7 | 17.6 | 4.7 | 15.4 | 4.6 |

The old figures are from the last sign-off run, the new ones from `signoff sim` of this bench at each corner, all schematic. CPU is ngspice's own time for the bench's two runs on one thread, the higher of two runs at each corner (252 and 280 s at tt, 254 and 284 s at slow, 274 and 276 s at fast), on a machine shared with other runs. The script adds about 2 s. Most pull-ups now flag a few ps later, because mref sits 1 to 3 mV higher once it has settled, though the slowest one at fast (10/16) is 2.7 ps sooner. freq_ghz now comes from the median period over the 1.5 ns before 4 ns instead of one period after 1 ns.
