# Cost of the model, lock and switchover benches

The sign-off run on 8 workers took 62 minutes against a 60 minute limit. Nearly all of it is ngspice
CPU, and the cores are saturated until about 45 minutes in. After that the tail was the last lock job
(it starts only when a model job ends, about 9 minutes in, and ran about 43 minutes on one thread)
and the three mux jobs. We now run the independent ngspice runs of a bench side by side, at most three
at once and one thread each, and the lock bench no longer repeats the model bench's 64 ring points.
Every figure the benches judge came out exactly as before.

## Where the time goes

Inside the benches before the change, at fast for the model and lock benches and at slow for the
switchover bench, from the log times of `signoff sim` runs:

| bench | step | wall |
|---|---|---|
| model or lock | preset operating point | under 1 s |
| | ring_ends (2 points), one of them retried | 22 s |
| | ring_bands (64 points in one run) | 6.2 min |
| | retries of the 20 ring points that failed, one at a time | 2.2 min |
| | ring_node, pump, divider and PFD, one after another | 1.0 min |
| lock | start runs at 1, 3 and 2 ps | 1.8, 0.6 and 1.1 min |
| | lock run at 3 ps | 20.5 min |
| | clean, ring and filter strike runs at 2 ps | 2.6 to 2.9 min each |
| switchover | band trials and the Vctrl search (short runs and two 5.6 ns runs) | 4.2 min |
| | four flip and five strike runs | 1.8 to 2.8 min each, 20.9 min in all |

The lock bench spent 9.4 of its 41 minutes on a characterisation that the model bench runs as well.
Of that, the lock run reads only the codes for 4.0 GHz, the pump current of its code, R, C1 and C2,
and the node capacitance and swing for the ring strike's model.

## What was changed

Runs side by side. `characterise.run_process` runs one ngspice in one of three slots and reaps it with
wait4, so each run's CPU is its own even while others end beside it. `characterise.side_by_side` makes
independent calls in threads and returns their results in the order given. Every call runs to its
end, then the first failure in that order is raised, so a failing run still fails the bench. The CPU
figures the benches print (characterise_cpu_s, cpu_s, lock_cpu_s, model_cpu_s and the switchover
bench's per-run figures) are still sums over every run, failed starts included. `ISETWIN_WORKERS`
sets fewer than three slots, which we used to run checks beside other runs.

Characterisation (model bench). The 64 ring points are split into three decks of every third point.
Each deck writes `ring_bands_K.dat` for point K as the single deck did, and a point that fails is run
again alone as before, now three at a time. The divider runs beside the ring, and the node
capacitance, pump and PFD runs go together once the bands are known. ring_ends and ring_node are two
one-point decks each.

Lock bench. It now measures only what its run reads (`characterise.characterise_lock`). The band
search asks for a ring point only when the logic's rule visits that band, each point in its own
ngspice run, and then the chosen band at all four levels. The search always asks for bands 15 and 0
and nearly always for band 8, so these three run together. The search point is a knot of the band's
PCHIP curve, and the curve returns a knot exactly, so a lone point answers as the full fit does. The
16 pump codes and the node capacitance are measured at the 4.0 GHz lock point as before. The divider,
the PFD and the pump codes at the other N are not run. At tt the search ran 8 band points instead of
64 (bands 15, 0, 8, 12 and 14, then band 14 at every level).

The three start runs (1, 3 and 2 ps) now run together. Each searches the ring starts from the first
one. The operating point does not depend on the step, so all of them land on the 1 ps run's start.
One that lands on an earlier start is run again from the 1 ps run's, because that is where it would
have begun after it. The filter strike needs only the clean run's ring start, so it runs beside the
clean run from the start runs' start and is run again if the clean run moved on. The ring strike still
waits for the clean run, because its time is a crossing of the clean run's r1p.

Switchover bench. The nine fault runs are independent, except that the strike times come from the
first flip run. The flips start three at a time, and the strikes are queued once the first flip has
ended. Each run's bias deck has its own name (`flip0_bias`), because two runs writing `bias.log` at
once would read each other's voltages.

## Checks

Each bench was run at one corner on the code before the change and again after it, and the printed
figures were compared line by line.

| bench | corner | figures equal | figures changed |
|---|---|---|---|
| model | tt | 34 of 34 | the two CPU figures |
| model | slow | 35 of 35 (jitter_ps 4.88559 ps as before) | the two CPU figures |
| model | fast | 34 of 34, and the same fit.json byte for byte | the two CPU figures |
| lock | fast | 37 of 37 that both print | the three CPU figures, 12 no longer printed |
| lock | tt, against the last sign-off run | 37 of 37 that both print | the three CPU figures, 12 no longer printed |
| switchover | slow | 56 of 56 | the 12 CPU figures |

The model bench at tt also wrote the same fit.json and characterisation.json, byte for byte, and the
split decks wrote byte-identical ring tables. The 8 ring points that fail at tt failed in the split
decks as in the single one, and took the same retries.

The lock bench's own characterisation was also run against the full one at tt, slow and fast. Band,
pump code, Vctrl of the lock point (to the last bit), KVCO, search point, the 16 pump currents, node
capacitance and swing were equal at all three. At slow the search ends in band 15 through the check
that band 15 reaches 4.0 GHz at 0.5 V. At fast it took the same three retries of band 8 and two of
band 12 that the full run took for those points.

## Cost after the change

CPU is user plus system time of the whole bench from /usr/bin/time around `signoff sim`, and wall is
its elapsed time. Every run shared the machine with other designers' runs, so CPU carries 15 to 20 %
of noise. The same model characterisation at tt took 475, 488 and 574 s of CPU in three runs.

| bench | corner | CPU before (min) | CPU after (min) | wall before (min) | wall after (min) |
|---|---|---|---|---|---|
| model | tt | 8.3 | 8.5 | 8.2 | 3.1 |
| model | slow | 9.9 | 9.7 | 9.7 | 4.7 |
| model | fast | 9.4 | 9.2 | 9.3 | 3.4 |
| lock | tt | 42.5 (sign-off run) | 32.1 | | 26.9 |
| lock | fast | 40.7 | 32.2 | 41.3 | 26.7 |
| switchover | slow | 24.5 | 22.0 | 25.2 | 10.0 |

In the lock bench at fast the characterisation took 1.2 minutes of wall and 107 s of CPU (564 s
before), the start runs 1.8 minutes, the lock run 17.9 and the strike runs 5.8 (9.0 before). The
lock run is now about two thirds of the bench and cannot be split. In the switchover bench at slow
the nine runs took 5.9 minutes after a 4.1 minute setup.

## Effect on the sign-off run

The lock bench now costs about 8 minutes less CPU at each corner, about 25 minutes in all, which is 3
minutes of the 8-core run. The last lock job no longer sets the tail. A rough schedule model (8
workers in the sign-off run's order, every process sharing the 8 cores, each job's CPU from the last
sign-off run) gives 50.7 minutes against 55.1 minutes for the old benches. The old benches took 62
minutes in the real run, so we expect about 57 minutes, with the detector and mux jobs now the tail.
That leaves little margin, and the CPU that remains is mostly in single long transients (the lock run,
the cycles run and the mux deck) that cannot be split.

## Figures that changed

The lock bench no longer prints the characterisation figures it does not measure: pfd_reset_ps,
div_delay_ps, restart_offset_min_ps, restart_offset_max_ps, f_low_ghz, f_high_ghz,
pump_mismatch_max_pct, band_span_pct, band_step_pct, search_share, search_share_f and lock_room_pct.
No row reads them from the lock bench, and the model bench prints each of them at the same corner. The
lock bench also writes no fit.json, since it holds only the bands the search visited. A band that does
not rise with Vctrl now fails the model bench alone when the lock search does not visit it. Apart from
these and the CPU figures, no printed figure changed.

## Not changed

These would save CPU but move judged figures, so each needs its own check at three corners first.

- Switchover start-up. Every fault run repeats the same powered-up start: reset until 0.5 ns, flags
  cleared until 1.6 ns, arm at 1.7 ns, and the first strike at 2.1 ns. In the tt runs of the last
  sign-off run 1085 of the 2138 to 2436 time points of each run lie before 2.1 ns, so about 46 % of the
  nine runs' CPU is the start. Arming and striking 0.5 ns earlier would save about 11 % of the runs'
  CPU, but the rings' bias still settles over the first few ns, so every switchover figure would move.
- Ring settling. Each ring point settles for 1 ns before three whole periods are measured, which is 35
  to 45 % of each run. A shorter settle moves every band frequency, and with it every model figure and
  the lock point.
- The lock and strike runs stop 0.6 of a reference period after their last compared edge. Stopping at
  0.25 of a period would save about 6 % of the strike runs and under 1 % of the lock run.
- The whole-IP benches (cycles and switchover) each search their band and Vctrl on their own, about 4
  minutes of CPU a corner, and they cannot share it.

## Second pass: switchover at the loops' own phase, cycles at 3 ps

The last sign-off run on 8 cores took 55 minutes of wall and 364 CPU minutes, against an aim of 45
and 300, while the vco bench now also runs at -40 and 125 °C at every corner and the switchover
bench gains runs at the loops' static phase spread. This pass changed the switchover bench's start
and runs and the cycles bench's step.

### What was changed

Switchover bench. The runs no longer start B a ring stage ahead of A. Both rings start from the same
held stages, and the runs at the spread start B a few ps off by moving the low side of its held
stages (`b_shift`). The flags are cleared until 1.3 ns instead of 1.6 ns and both loops armed at
1.4 ns instead of 1.7 ns, and the faults come from 1.7 ns on instead of 2.1 to 2.79 ns. At slow
the start holds the clock detector's flag set until 1.07 ns, and the ring's period is within 0.3 %
of its final value from 0.5 ns on. Two clean runs of 2.45 ns come first, with B started near the
spread ahead and behind. They give the strike times, the flip times (fractions of a period after
a rising edge of clk_a) and the shift that puts B at the spread, and they fail the bench if any
flag, hold or freeze rises after the clear. Then the five strikes and the flips run three at a
time: the worse flip phase at the loops' own phase and at the spread either way, and the other
phase at the loops' own phase. That is eleven runs against nine. Every run prints B's lag before
its fault, and the bench fails when a run's lag is off its aim by more than 20 % (0.2 ps at
least).

Cycles bench. The deck and its own code search run at a 3 ps maximum step instead of 2 ps. The
figures are read from the loops' own edges (reference and divided clocks, filter nodes, supply
current), not from the output path, whose edges 3 ps moves by 1 to 2 ps.

### Checks

The earlier start was checked at slow on the two strike cases at the loops' own phase, with the old
start (flags cleared until 1.6 ns, arm at 1.7 ns) and the strike one ring period later at the same
phase of r1p, against the new start (switchover bench's decks, schematic).

| case | old start: periods, half-periods | new start: periods, half-periods |
|---|---|---|
| strike_null_down | 3.047, 46.6 to 53.6 % | 3.049, 46.6 to 53.6 % |
| strike_peak_down | 2.774, 46.8 to 53.1 % | 2.774, 46.8 to 53.1 % |

The move to the loops' own phase changes the figures themselves, which
`doc/failures/switchover-own-phase.md` gives case by case.

The cycles bench was run at slow, where the wrong-sign check has the least room, at 2 ps (the bench
as it was) and at 3 ps, each with its own code search (schematic).

| figure | 2 ps | 3 ps |
|---|---|---|
| count errors, wrong-sign cycles, switchovers | 0, 0, 0 | 0, 0, 0 |
| cycles judged (above the 2 ps dead band) | 18 | 18 |
| power | 6.629 mW | 6.632 mW |
| static phase error | 3.030 ps | 2.996 ps |
| first compared phase error | 21.40 ps | 21.37 ps |
| Vctrl ripple at 250 MHz | 124.3 µV | 120.7 µV |
| reference spur | -64.48 dBc | -64.73 dBc |
| Vctrl of the codes, KVCO | 0.347832 V, 2.4030 GHz/V | 0.348314 V, 2.4029 GHz/V |

The coarser step runs the ring 0.02 to 0.06 % slow, and the code search at the same step takes it
out with 0.48 mV more Vctrl. The power moves by 0.04 %, the static phase error by 0.03 ps and the
spur by 0.26 dB, and the counts do not move.

At tt the 3 ps run gave count errors, wrong-sign cycles and switchovers of 0, 0 and 0 (12 cycles
judged), 8.724 mW, a static phase error of 0.33 ps and a spur of -69.2 dBc (ripple 57.0 µV). The
last sign-off run gave 8.72 mW, 0.2 ps and -66.7 dBc there at 2 ps, on the tree of that run. The
spur's ripple is 25 % smaller, against 3 % at slow, so the spur at tt wants a 2 ps run of the same
tree, which was not made. The spur is a stretch row with more than 30 dB to spare.

### Cost

CPU is ngspice's own user and system time as the benches print it. These runs shared the machine
with other runs and often had more ngspice processes than cores, so every CPU figure
here is 20 to 40 % above a sign-off run's. Time points (rows of each run's written table) do not
depend on the load, so they are given as well.

| bench, slow | before | after |
|---|---|---|
| switchover, fault and clean runs | 9 runs, 23,673 points, 1933 s | 13 runs, 28,705 points, 3074 s (first version) |
| switchover, code search | 364 s | 444 s |
| cycles, the run | 22,981 points, 2200 s | 15,385 points, 1617 s |
| cycles, code search | 451 s | 317 s |
| cycles, whole bench | 2660 s CPU, 44.4 min wall | 1942 s CPU, 32.5 min wall |

The switchover bench took 29.6 minutes of wall at slow with three workers (first version). At tt and
fast, run with one worker beside other runs, it reached its 45-minute time-out before its last two
runs (2432 and 2560 s of CPU by then), and those two were run from the bench's own decks after it.
In CI it runs three at a time.

At tt the 3 ps cycles bench took 2272 s of CPU (run 1893 s, 15,379 points; code search 370 s) and
38.1 minutes of wall.

A fault run now holds 2,317 to 2,412 points against 2,510 to 2,802, because it starts its fault
0.2 to 1.1 ns sooner. The first version of the new bench ran an unshifted clean run beside a probe
and the spread at both flip phases, 13 runs. The committed one runs two probes, five strikes and four
flips, 11 runs of about 24,100 points, 2 % more than the nine runs before with the spread runs
included. The cycles run at 3 ps takes 33 % fewer points and 27 % less CPU for the whole bench.

### Effect on the sign-off run

The schedule model of the first pass (8 jobs at once on 8 cores, every process sharing the cores,
each job's CPU from the last sign-off run) gives 361 CPU minutes and 51 to 54 minutes of wall for
the last sign-off run, against 364 and 55 measured. Its figures for the tree as it will be:

| tree | CPU (min) | wall, jobs by bench (min) | wall, jobs by corner (min) |
|---|---|---|---|
| last sign-off run | 361 | 50.6 | 54.4 |
| vco bench at three temperatures a corner | 385 | 53.5 | 58.9 |
| and cycles at 3 ps, switchover with 11 runs | 366 | 47.6 | 58.6 |
| and the pulse detector 130 devices lighter a loop (whole-IP and lock runs 11.5 % cheaper) | 339 | 44.7 | 54.0 |
| and 4 minutes more of mux and a 3 minute flip deck a corner | 359 | 49.0 | 55.8 |

The sign-off run is CPU-bound, so its wall is about its CPU over 8 cores plus the tail. With jobs
taken corner by corner, the last lock job's 195 ns run sets the tail. The aim of 300 CPU minutes
and 45 minutes is not met by these changes alone.

### Not changed

- The lock run's length is set by the arm: the logic's lock count of 32 clean cycles (8 slots of 4),
  2 cycles of margin and 11 armed cycles, so about 47 compared cycles and 195 ns. Its rows could be
  judged sooner without the arm, but the armed cycles give the widest locked pulse and the armed
  flags, which the pulse detector's threshold is sized from.
- The switchover runs stop 2.0 ns (8 periods) after their fault, because the figures refuse a
  shorter run. 1.5 ns would save about 11 % of the fault runs.
- The model bench's ring points settle 1.0 ns before three periods are measured, while the loop's
  ring under hold is within 0.3 % of its period from 0.5 ns on (slow). A shorter settle would move
  every band frequency, so it needs the model and lock benches checked at three corners.
- The whole-IP benches' code search runs two 5.6 ns ring runs to read the divider's delay, which only
  the cycles bench uses. The switchover bench could stop them at about 3.5 ns, about a CPU minute
  a corner.

## Third pass: the lock bench's start and strike runs

The lock bench took 3017 / 2857 s of ngspice CPU and 59 / 57 minutes of wall at tt / slow in the last
sign-off run, against a budget of 25 CPU minutes and 30 minutes of wall a corner. This pass moved
the strike runs beside the lock run and cut the start runs. It does not reach the budget, for the
reasons below.

### Where the time goes

A time point of the lock deck (808 devices, 1,997 equations) costs about 30 ms of CPU: 3.6 Newton
iterations a point, 92 % of it in device load (`rusage all` on a 2 ns run of the tt deck, 682 points,
2451 iterations). The step sits at its 3 ps maximum through the whole run, so CPU follows the
simulated time. We tried `vntol=1e-4`, `reltol=2e-3` and `abstol=1e-10 chgtol=1e-13` on the same
2 ns: 2485, 2371 and 2407 iterations for 682 to 685 points, so the tolerances buy nothing.

Time points of each run (rows of its table), sign-off run, schematic:

| run | step | tt | slow | fast |
|---|---|---|---|---|
| start, 6.4 ns | 1 ps | 6,426 | 6,426 | 6,426 |
| start | 3 ps | 2,172 | 2,161 | 2,163 |
| start | 2 ps | 3,230 | 3,226 | 3,228 |
| lock run | 3 ps | 68,958 (203 ns) | 71,127 (209 ns) | 88,675 (261 ns) |
| clean, ring and filter strikes | 2 ps | 36,203 | 36,207 | 36,148 |

The lock run is 59 to 65 % of the bench. Its length is set by the arm at the logic's own lock count
(cycle 37 / 39 / 50 at tt / slow / fast, then 2 of margin and 11 armed cycles), so the run is one
piece from the 0.2 ns error to the end of the armed cycles.

### What was changed

Strike runs. They no longer start from the lock run's end. Their loop starts settled: Vctrl and the
zero both at the preset moved by (N·fref - f)/KVCO, where f is the ring's start frequency at the
strike runs' 2 ps step, and no phase error. The clean run and the filter strike now run beside the
lock run, and the ring strike follows the clean run.

No 2 ps start run. The start frequency at 2 ps comes from the 1 ps and 3 ps runs, because the
trapezoidal period error grows with the square of the step. In the sign-off run's start runs the
2 ps frequency lay 0.374, 0.376 and 0.360 of the way from the 1 ps to the 3 ps one (tt, slow, fast),
against 0.375 from the square law. The worst of these, at fast, is 40 kHz, or 11 µV of Vctrl.

Shorter start runs. The 1 ps and 3 ps start runs stop 0.4 ns after the first divided edge is due
(5.4 ns) instead of 1.4 ns (6.4 ns). The late reference edge then falls after the stop, so the lone
DN pulse is still high at the end and its delay is read on the open pulse. On the sign-off run's
1 ps start runs cut at 5.4 ns the pulse detector's delay and the start frequency came out equal to
the last bit at tt, slow and fast.

Every run now prints its CPU and its time points (start_cpu_s, main_cpu_s, strike_clean_cpu_s and
so on), and the bench prints lock_wall_s.

### Figures before and after

Before is the last sign-off run, and after is `signoff sim` of this tree on one worker (schematic). The
lock run's deck values came out the same to the last digit, and its table (lock.dat) and track are
byte for byte equal to the sign-off run's at tt and slow, so every figure of the lock run is unchanged.

| figure | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| phase error, last 10 cycles | 12.52 ps | 12.52 ps | 9.84 ps | 9.84 ps |
| drift | 2.28 ps | 2.28 ps | 1.53 ps | 1.53 ps |
| model agreement | 3.52 % | 3.52 % | 5.72 % | 5.72 % |
| pulse margin (threshold, widest armed) | 3.04 (36.5, 12 ps) | 3.04 | 3.76 (45.2, 12 ps) | 3.76 |
| ring strike, transistors and model | -0.795, -0.628 ps | -0.773, -0.628 ps | -1.016, -0.881 ps | -1.023, -0.881 ps |
| ring strike error | 32.3 % | 23.1 % | 15.3 % | 16.0 % |
| filter strike, transistors and model | -1.863, -1.863 ps | -1.836, -1.863 ps | -1.754, -1.803 ps | -1.740, -1.803 ps |
| filter strike error | 3.53 % | 3.78 % | 3.84 % | 3.81 % |

The strike figures moved with the start state. The sign-off run started them from the end of the lock
run, with 10.5 ps (tt) and 8.3 ps (slow) of phase error still on the zero's tail and at tt the zero
0.74 mV above Vctrl. Now they start settled. The transistors' ring displacement moved by 0.02 ps at
tt and 0.01 ps at slow, and the ring strike error by 9 points at tt and 0.8 at slow, because the
largest difference between the two tracks fell from 0.20 to 0.14 ps at tt. We have no figure for the
scatter of two 2 ps runs from one state, so part of the 0.06 ps may be the step's own. The row is a
stretch row and is missed at tt both before and after.

At fast the bench was not run whole. The characterisation, the start runs and the strike runs ran
from this tree on two workers, and the sign-off run's fast lock table was judged by the present code
(its start runs gave the same start frequency and first divided edge to the last bit). The lock
figures are 2.37 ps, 0.63 ps of drift, 2.96 % agreement and a margin of 9.2 on the 3 ps floor. The
sign-off run computed its fast strike figures but stopped before printing them, and its strike
tables give the before column below.

| figure, fast | before | after |
|---|---|---|
| ring strike, transistors and model | -0.670, -0.450 ps | -0.600, -0.450 ps |
| ring strike error | 49.1 % | 38.2 % |
| filter strike, transistors and model | -1.704, -1.798 ps | -1.701, -1.797 ps |
| filter strike error | 5.64 % | 5.36 % |

The ring displacement moved by 0.07 ps at fast, so the state of the loop at the strike matters more
there. The fast strike runs took 375, 342 and 352 s of CPU and 11,813 points for the clean run.

Cost. The CPU here is ngspice's own user and system time as the bench prints it. The machine carried
7 to 8 other ngspice runs throughout, so a time point cost 22 to 34 ms against about 26 ms in the
sign-off run. The time points don't depend on the load, so they are given as well.

| | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| time points, all runs | 116,989 | 112,399 | 119,147 | 114,553 |
| start runs, CPU (1 ps + 3 ps) | not printed | 121 + 55 s | not printed | 121 + 46 s |
| lock run, CPU | not printed | 2083 s | not printed | 1798 s |
| strike runs, CPU (clean + ring + filter) | not printed | 320 + 378 + 410 s | not printed | 307 + 348 + 372 s |
| ngspice CPU, all runs (cpu_s) | 3017 s | 3368 s | 2857 s | 2993 s |
| bench CPU (lock_cpu_s) | 3277 s | 3556 s | 3107 s | 3216 s |
| bench wall | 59.4 min, 3 workers | 60.1 min, 1 worker | 57.0 min, 3 workers | 54.3 min, 1 worker |

The runs drop 3.9 % of their time points at both corners, so the bench's CPU drops by about 4 % at
equal load. The higher CPU after comes from the load. With three workers the run times above give
about 3.6 min of characterisation, 2.0 min of start runs and then the lock run alone, 35.3 / 30.2 min
here, so about 41 / 36 minutes of wall against 59 / 57. In the sign-off run the lock run took 43 / 41
minutes of wall and the start runs about 5 minutes, which gives about 51 / 49 minutes there.

### What is left

The budget cannot be reached with the lock run as it is. At 3 ps the 0.2 ns lock to the end of the
armed cycles alone is 69k to 89k time points, about 1,800 to 2,700 s of CPU and 30 to 45 minutes of
wall, above both budgets before anything else runs.

Armed cycles as their own run. The lock rows could be judged on a run that stops at 160 ns, with the
armed cycles run beside it from the state the model predicts at the arm cycle. On the sign-off run's
tracks the last 10 cycles before 160 ns give:

| corner | phase error, drift at 160 ns | at the end now |
|---|---|---|
| tt | 20.2 ps, 3.71 ps | 12.5 ps, 2.28 ps |
| slow | 14.4 ps, 1.69 ps | 9.8 ps, 1.53 ps |
| fast | 15.8 ps, 4.22 ps | 2.4 ps, 0.63 ps |

The drift at fast comes within 0.8 ps of its 5 ps limit, and at 140 ns it is 5.67 ps. The armed run
needs about 2 cycles of lead and 11 armed cycles, about 53 ns, so the two runs take 213 ns of
simulated time against 203 / 209 / 261 ns now. Their time points rise by 5 % at tt and 2 % at slow
and drop 18 % at fast, while the lock run's wall drops to about 27 minutes. It also needs the zero's voltage from the
model, which model.simulate does not return yet. It was not built.

On the whole IP 3 ps and 4 ps saved 26 % and 38 % of the CPU against 2 ps, so a 4 ps lock run would
save about 16 %. But 4 ps failed one probe start in eight there, and a failure late in the lock run
costs the whole run again. It was not tried here.

The strike runs take about a third of the points. At 3 ps their time points part after the strike
and the edges scatter by 0.2 ps between the clean and the struck run. A clean run with the same
source vertices as a struck run (zero charge) would share its time grid and could run at 3 ps, but
the ring strike's time comes from the clean run, so that needs a fourth run. It was not tried.

## Third pass: the model bench's band grid

The model bench spent most of its CPU on the ring grid, 16 bands at four Vctrl levels. Each point
settled for 1.0 ns and then timed three periods at a 2 ps step, so a point ran 2.0 to 2.9 ns. The
grid's tables held 78,346 time points at tt.

### What was changed

The grid now has its own ring timing (`characterise.GRID`). Each point times one period from 0.7 ns
on at a 3 ps maximum step, and runs 0.7 ns plus 2.1 periods of its band's slowest level. The extra
0.1 period keeps a point whose period is slightly longer than its band's estimate from being run
again longer.

The 3 ps step runs the ring slow, by a share that grows with the square of the step and of the
frequency. Two grid points (band 4 at the search level and band 12 at 0.50 V) are run again at 2 ps
beside the grid. From the two pairs we take the coefficient a of f(h) = f0 (1 - a h² f0²) and move
every grid point to its 2 ps frequency. A point that fell back to a 1 ps retry is moved by its own
step, so it comes down to the 2 ps figure instead of going further up. The bench prints the
correction at 4 GHz as ring_step_correction_4g_pct, and characterisation.json keeps each point's
frequency as run, its step and the CPU of every ngspice run.

The runs that set the stops (band 0 and band 15 at 0.25 V) are grid points already, so the grid
takes them from there and runs 62 points instead of 64.

The lock bench's characterisation, the node capacitance runs and the jitter runs keep the old timing
(1.0 ns, three periods, 2 ps). The ring functions take the timing as an argument whose default is
the old one, so characterise_lock runs exactly as before.

### Checks

Settle. From the tables of the 1.0 ns runs made before the change (2 ps), we timed the first whole
periods after shorter settles and compared them with the bench's own figure. The worst of the 64
points at each corner:

| window | tt | slow | fast |
|---|---|---|---|
| one period from 0.5 ns | 0.044 % | 0.020 % | 0.125 % |
| two periods from 0.5 ns | 0.025 % | 0.011 % | 0.069 % |
| one period from 0.7 ns | 0.025 % | 0.013 % | 0.056 % |

Every window ran slow of the 1.0 ns figure. At fast, bands 0 to 7 settle slowest. They were still
0.02 to 0.04 % slow from 0.8 ns on, so the 1.0 ns figures of those bands are not settled either.
Bands 8 to 15 were within 0.003 % from 0.7 ns on. We took 0.7 ns, because 0.5 ns leaves 0.125 %
at fast.

Step. Six points at tt, each run at 1, 2 and 3 ps with two periods from 0.5 ns (schematic):

| band, Vctrl | 1 ps | 2 ps against 1 ps | 3 ps against 1 ps | a from 3 and 2 ps |
|---|---|---|---|---|
| 0, 0.25 V | 2.06373 GHz | -0.0060 % | -0.0163 % | 4.81 |
| 0, 0.50 V | 2.49914 GHz | -0.0080 % | -0.0219 % | 4.45 |
| 5, 0.315 V | 2.61340 GHz | -0.0092 % | -0.0257 % | 4.82 |
| 10, 0.25 V | 3.16979 GHz | -0.0142 % | -0.0372 % | 4.59 |
| 10, 0.50 V | 3.82621 GHz | -0.0190 % | -0.0505 % | 4.30 |
| 15, 0.315 V | 4.52207 GHz | -0.0280 % | -0.0778 % | 4.89 |

a lies between 4.30 and 4.89, so one coefficient leaves under 0.004 % at any point. The same six
points cost 99, 60 and 50 s of CPU at 1, 2 and 3 ps. The 3 ps runs have 33 % fewer time points than
the 2 ps runs but need more Newton iterations a point.

Figures. The model bench before and after the change at each corner (schematic, the bench's own
fit). The band change is the largest change of any of the 64 band frequencies in fit.json.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| bw_min_mhz | 8.01149 | 8.01336 | 6.51646 | 6.51963 | 10.0861 | 10.1037 |
| bw_max_mhz | 9.0511 | 9.05729 | 6.80458 | 6.80965 | 10.7233 | 10.7258 |
| pm_min_deg | 65.6966 | 65.6915 | 67.1775 | 67.1721 | 64.1483 | 64.1473 |
| retune_us | 0.944 | 0.944 | 1.168 | 1.168 | 0.884 | 0.868 |
| jitter_ps (estimate) | | | 4.47347 | 4.47342 | | |
| band_4g, vctrl_4g_v | 13, 0.33338 | 13, 0.33335 | 13, 0.347375 | 13, 0.34738 | 13, 0.349423 | 13, 0.349425 |
| kvco_4g_ghz_v | 3.10941 | 3.10882 | 2.5339 | 2.53432 | 3.57208 | 3.57209 |
| lock_room_pct | 4.46378 | 4.47006 | 2.71768 | 2.71827 | 6.43219 | 6.4347 |
| largest band change | | -0.018 % | | -0.0095 % | | -0.041 % |
| ring_step_correction_4g_pct | | 0.0358 | | 0.0284 | | 0.0403 |

Every other printed figure moved by less than 0.11 %. The divider, PFD and preset figures did not
move, and the node capacitance and swing moved by under 0.002 % with the lock point. Two figures
moved by more, both at fast.
bw_n10_mhz went from 10.0861 to 10.1037 MHz (+0.17 %), because N = 10 locks in band 5 there, one of
the bands whose 1.0 ns figures were still drifting, and its KVCO rose by 0.24 %. retune_us went from
0.884 to 0.868 µs (-1.8 %). The retune's output settles to 0.1 % of 4.0 GHz, so a fit that moves by
0.04 % can move the last time it leaves that window by a reference period or more.

The lock bench's own characterisation was run at tt alone, before and after the change. It gave
band 13, pump code 11, Vctrl 0.33338 V (equal to the last bit), KVCO 3.1094 GHz/V, the search point
0.314989 V, 25.679 fF and 0.32304 V of node capacitance and swing, the same 16 pump currents and
the same nine ring points, at 221 and 217 s of CPU. Its results now also carry the step of each
ring point.

### Cost

CPU is ngspice's own time as the bench prints it. These runs shared the machine with three other
benches at a load of about 7.5 on 8 cores, which inflates CPU by a varying amount. The divider deck,
which did not change, took 33.6 s in one tt run and 47.2 s in the next. Time points do not depend
on the load, so we also give the ngspice work as time points times the devices of each deck (245
for the ring, 92 for the pump, 209 for the divider and 198 for the PFD).

| corner | characterise_cpu_s | model_cpu_s | device time points | retried ring runs |
|---|---|---|---|---|
| tt before | 864.8 | 898.2 | 23.79 M | 7 |
| tt after | 661.3 | 698.0 | 11.72 M | 6 |
| slow before | 895.8 | 1167.3 | 23.32 M | 0 |
| slow after | 727.8 | 1035.3 | 11.55 M | 0 |
| fast before | 1163.0 | 1202.1 | 24.47 M | 27 |
| fast after | 1120.8 | 1166.1 | 15.03 M | 54 |

The grid's time points fell from 78,346 to 30,524 at tt. A 3 ps point needs more Newton iterations
than a 2 ps one, so the grid's CPU falls less than its time points. A first tt run with one period
from 0.5 ns took 423 s for the characterisation, at the lower load of that run.

To compare under one load, eight grid points at slow (bands 0, 5, 10 and 15 at 0.25 and 0.50 V)
ran side by side with the old timing and with the new one, one ngspice each. The old runs took
130.5 s for 9,550 time points and the new ones 73.3 s for 3,854, so a grid point now costs 56 % of
what it did. A 3 ps time point cost 19.0 ms against 13.7 ms at 2 ps, so most of the saving comes from
the shorter settle and the single period, and the 3 ps step itself saves little. Before the
correction the new runs were 0.016 to 0.045 % slow of the old ones.

At tt the characterisation's CPU went to the grid (500 s), the divider (47 s), the end bands (36 s),
the pump (31 s), the node capacitance (24 s), the 2 ps checks (18 s) and the PFD (5 s). The noise run
at slow was not changed and took 256 s (231 s before).

At fast the 3 ps step saves nothing yet. It stops 13 or 14 grid points part way with "Timestep
too small" after their operating point was found, and more points fail their first time step from
a given start than at 2 ps. The first fast run after the change retried 60 runs against 27 and
took 1134 s. A point that stops part way now runs its own start at 2 ps first, and the step
correction takes it at its own step. That run retried 54 runs and took 1121 s, against 1163 s
before, although its device time points fell by 39 %. Neither rule touches tt or slow, where no
point stopped part way. The table's fast row is the second run.

### Left

The bench is not within 10 CPU minutes a corner yet. Scaled by the device time points and the
3 ps points' extra iterations, the characterisation at tt and slow should take about 57 % of its
CPU before, so about 13 minutes at tt in the sign-off run, and about 19 at slow with the noise run.
Fast stays near its 25 minutes. These levers remain.

- The grid's step. At 2 ps the grid would keep the shorter settle and single period without the
  step failures at fast and without the correction. From the runs above that costs about 8 to
  20 % more grid CPU at tt and slow and should save about 40 % of the grid at fast. It needs the
  bench at all three corners again, which was not run.
- Failed operating points. A grid point whose operating point fails from the first starting state
  costs about 10 s of CPU before its retry (about two whole points), mostly in gmin stepping.
  On one such point at fast, skipping source stepping saved 1 s of that and a shorter transient
  operating point 1.7 s more. Six points fail this way at tt and about twenty at fast. A starting state that works for every point
  would save up to 60 s at tt and 200 s at fast.
- One run a band. The four levels of a band could run in one transient with Vctrl stepped, so each
  band pays one operating point and one settle. We estimate about 20 % of the grid, but the step
  response of the bias must be checked first.
- The noise run at slow (ISF, bias slopes and the noise decks) is unchanged. It is a quarter of the
  slow bench, and the ISF's two 13.6 ns transients are most of it.
- The divider's three phases run at 2 ps over a whole reference period each.

## Third pass: code search and run lengths of the whole-IP benches

The switchover bench cost 2312 CPU seconds at tt in the last sign-off run and the cycles bench 1420,
against budgets of 20 and 12 minutes a corner. This pass shortens the code search of both benches
and the switchover bench's runs. No run was taken out, the cycles run keeps its 3 ps step and ten
judged reference cycles, and the K2 output checks are unchanged.

### What was changed

Second long ring run. The code search runs a 5.6 ns ring run for the divider's delay and the late
frequency, and then a second one to take out the short runs' slope error. The second one is now
left out when the first lands within 0.01 % of 4.0 GHz, because the slope error is then a fraction
of that. At tt the first one read 3.99997 GHz in the cycles bench (3 ps) and 4.00016 GHz in the
switchover bench (2 ps), so both leave it out. At slow the switchover bench's search read 4.00094
GHz, so there the second run is still made.

Switchover run lengths. A fault run stops six periods (1.5 ns) after its fault instead of eight,
and `run_figures` refuses a shorter run as before. The slowest handover seen, 3.08 periods (flip at
slow), then still has its two aligned output edges and a period to spare. The run is the same deck
up to its stop, so nothing before 1.5 ns after the fault moves. A run with no handover now reads 6
periods instead of 8, which still fails the 3-period rows. The two probes stop 2.25 periods after
1.7 ns instead of 3, once both strike times and two rising edges of A lie behind them. Read from
the tt probes of the bench before the change, the shorter probe moves B's lag by 0.007 ps (1.6 %).

### Vctrl from the short ring runs alone, tried and dropped

We first took the switchover bench's Vctrl from the short ring runs alone, with no 5.6 ns run,
because those runs read the ring over the span that a switchover run spends before its fault. At tt
that moved Vctrl by 0.057 mV and no figure by more than its noise (tables below). At slow it gave
0.348230 V against 0.34783 V from the long runs, and the output's period before the fault came out
at 249.49 ps, 0.20 % fast, so strike_peak_down and strike_peak_up failed the 0.2 % check (switchover
bench, slow, schematic). The long runs' Vctrl is about 0.025 % slower there, which leaves little
room either, since the whole IP runs its rings about 0.2 % faster than the ring deck does in those
first 1.7 ns. The switchover bench therefore searches as the cycles bench does.

### Checks at tt

Both benches were run on the tree before the change and after it at tt (schematic), one ngspice at
a time each, beside other designers' runs. The switchover run after the change is the version with
Vctrl from the short runs, so its Vctrl is 0.057 mV above the committed bench's. The machine's load
rose between the two switchover runs, so time points are given with the CPU.

| figure | switchover before | switchover after |
|---|---|---|
| Vctrl | 0.332988 V | 0.333045 V |
| strike periods, worst (strike_peak_down) | 2.60727 | 2.60707 |
| strike half-periods | 46.154 to 50.443 % | 46.160 to 50.432 % |
| flip periods, worst (flip3_behind) | 1.70872 | 1.70868 |
| flip half-periods | 48.078 to 51.720 % | 48.060 to 51.711 % |
| path delay before the fault | 183.928 to 183.962 ps | 183.926 to 183.970 ps |
| pre-fault period error | -0.017 to +0.041 % | -0.021 to +0.037 % |
| B's lag in the spread runs | -0.286 and +0.307 ps | -0.291 and +0.311 ps |

Every run handed over, and no run's periods moved by more than 0.0003 periods (0.06 ps) or its
half-periods by more than 0.06 % of a period.

| figure | cycles before | cycles after |
|---|---|---|
| Vctrl, divider delay | 0.333506 V, 22.487 ps | 0.333505 V, 22.496 ps |
| count errors, wrong-sign cycles, switchovers | 0, 0, 0 | 0, 0, 0 |
| cycles judged | 13 | 13 |
| power | 8.73006 mW | 8.73006 mW |
| static phase error | 0.2455 ps | 0.2340 ps |
| Vctrl ripple, reference spur | 62.19 µV, -68.45 dBc | 62.52 µV, -68.40 dBc |

The cycles run's deck differs only in Vctrl (1 µV), and its figures moved by 0.012 ps and 0.05 dB.

### Cost at tt

CPU is ngspice's own time as the benches print it, and points are rows of each run's table. The
switchover code search of the committed bench runs the 5.6 ns ring run once at tt. Run alone at tt,
it took 7,170 points and 374 s and gave Vctrl 0.332992 V, 4.5 µV above the bench's before the
change, so the fault runs' figures stand as before but for the shorter runs. At slow it made both
long runs and gave 0.347832 V from the same ring runs as the search before the change (546 s).

| run | points before | points after | CPU before (s) | CPU after (s) |
|---|---|---|---|---|
| switchover code search | 10,002 | 4,340 | 413 | 183 |
| switchover probes (2) | 2,522 | 2,334 | 234 | 240 |
| switchover strikes (5) | 11,986 | 10,755 | 1050 | 1144 |
| switchover flips (4) | 9,253 | 8,259 | 763 | 797 |
| switchover bench | 33,763 | 25,688 | 2460 (wall 42.0 min, one worker) | 2364 (wall 39.9 min, one worker) |
| cycles code search | 6,719 | 4,822 | 314 | 202 |
| cycles run | 15,377 | 15,377 | 1520 | 1660 |
| cycles bench | 22,096 | 20,199 | 1834 (wall 31.4 min) | 1862 (wall 31.3 min) |

The fault runs lost 10 % of their points and the probes 7.5 %, but their CPU moved by -8 to +26 %
each because the machine was busier. The cycles run took 9 % more CPU for the same 15,377 points.
Scaled by points from the last sign-off run, the committed switchover bench comes to about 1990 s
at tt (code search about 370 s, runs about 1620 s) and the cycles bench to about 1310 s (code
search about 270 s, run about 1040 s). At slow the switchover bench's second long run is still made, so
there its code search saves nothing. Fast was not run.

### What is left

Neither budget is met. The cycles run alone needs ten reference cycles after the dividers' first
count, about 45 ns or 15,200 points at 3 ps, and at the sign-off run's 68 ms a point that is about
1040 s against the 720 s budget. Only a cheaper time point (fewer devices) or a coarser step can
close that, and 4 ps already failed a probe start in eight.

In the switchover bench the start sets the rest. Each fault run spends about 880 points before
1.7 ns. The clock detector's flag of the powered-up start stays set until 0.86 ns at tt (probe, 2 ps)
and 1.07 ns at slow, so the flags are cleared until 1.3 ns. The pre-fault period is read over at
least four whole periods from 0.5 ns, so a fault much before 1.7 ns would need that check shortened.

## Mux bench with the clock detector's real load

The mux bench now loads each replayed loop clock with the loop's own clock detector in place of two
kit inverters, because the stand-in put three times the detector's load on clk and sized clkmux's
complement inputs wrongly (`clkmux-complement-path-ip.md`). It also runs a 4.8 ns deck that holds
each clkmux input in turn and prints the four path delays. Both add CPU, and nothing was taken out,
so the bench is further from its 14 minutes than before.

The runs below were made on a machine shared with other benches, and the unchanged bench at slow
took 1,287 s for its sweep where the sign-off run had 969 s. Figures from one column are
comparable with each other only.

| run (slow, schematic) | record (s) | sweep (s) | paths (s) | whole bench (s) | rows (%) |
|---|---|---|---|---|---|
| before, kit inverters as the detector | 36.1 | 1,286.8 | | 1,322.9 | 31.0 to 97.4 |
| after, the detector's own cell | 30.2 | 1,572.3 | 103.2 | 1,705.7 | 43.6 to 97.5 |

At tt the bench with the detector took 1,923.6 s (record 33.7, sweep 1,778.4, paths 111.4) and gave
44.5 to 97.6 %, against 1,036 s and 41.3 to 97.6 % in the sign-off run before the change.
At fast it took 2,180.6 s (record 42.0, sweep 2,005.2 with its stalled start, paths 133.4) and gave
43.0 to 98.2 %, where the sign-off run's sweep had stalled.

The detector adds 87 devices a loop and its bias 12, about 20 % of the sweep deck, and the sweep
took 22 % more CPU. The paths deck runs at the sweep's 2 ps step, whose figures at slow lay within
0.5 ps of a 1 ps run (208.6 s for 6.8 ns at 1 ps against 103.2 s).

### Levers left

- A 3 ps step in the sweep, as the whole-IP benches have, would take about a quarter off. The mux
  deck still stalled at fast on its start before this change, so the step needs its own check
  against a 1 ps run at every corner.
- The coarse sweep spends 62.5 ns slipping B through one period at 1 ps a period, and 8 ns on the
  freeze cases. A faster slip coarsens the 6.1 ps steps of the sweep, which is what the row judges,
  so it was not taken.

## Fourth pass: the vco, model and detector benches

In the last sign-off run the vco bench took 11 to 12 minutes a deck (six decks), the model bench
776 / 1086 / 1265 CPU seconds at tt / slow / fast, and the detector bench about 12 minutes of wall a
corner. The model bench's band grid now starts from the state that the vco bench uses, which takes a
third off the model bench at tt, a fifth at slow (whose noise run did not change) and nearly half at
fast. The vco bench reads its bands over an even number of periods and runs a shorter 4 GHz point,
and the detector bench runs its two transients side by side. The vco and detector benches save
little, for the reasons given below.

### Model bench: the grid's start

The grid's 62 points, its two end runs and its two 2 ps step checks now start from one held ring node
with KLU and a 1 Gohm shunt (the fourth of `RING_STARTS`) instead of two held nodes with the default
solver and a 1e14 ohm shunt. A point that fails is retried from the other starts as before. The node
capacitance runs keep the first start, but a failure of both is now retried like any failed ring point,
because at tt the new lock point's Vctrl failed their operating point from the first start. The lock
bench's characterisation keeps the first start and its retry order.

The start was not the only saving. At slow no point failed from either start and the grid's time
points were the same, yet the grid took 36 % less CPU. On one grid point at tt (band 10 at 0.406 V,
3 ps, 436 time points) KLU took 3.14 s of analysis against 4.50 s with the default solver, and 1,788
Newton iterations against 2,356. The 1 Gohm shunt took that to 2.78 s, and with the default solver
it gave 4.34 s. Each ngspice run also spends about 4 s reading the models before its analysis.

| | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| grid points failing their first time point | 6 | 0 | 0 | 0 | 19 | 0 |
| grid points stopping part way at 3 ps | 0 | 0 | 0 | 0 | 14 | 19 |
| retried runs | 6 | 2 (node capacitance) | 0 | 0 | 54 | 19 |
| grid time points, every table written | 30,524 | 30,520 | 29,869 | 29,869 | 43,000 | 39,771 |
| grid CPU (ring_bands, s) | 417.0 | 237.3 | 489.2 | 314.5 | 455.9 | 270.7 |
| retries CPU (s) | 35.3 | 23.7 | 0 | 0 | 425.9 | 143.1 |
| characterise_cpu_s | 582.5 | 370.1 | 634.0 | 437.9 | 1006.7 | 525.9 |
| noise_cpu_s | | | 198.6 | 227.0 | | |
| model_cpu_s | 613.5 | 408.8 | 877.1 | 697.8 | 1041.3 | 558.8 |
| wall, one worker (min) | 10.1 | 6.7 | 15.8 | 12.8 | 17.4 | 9.4 |

All six are `signoff sim` runs with ISETWIN_WORKERS=1, schematic, at a load of about 6.5 to 7 on 8
cores. The slow and fast pairs ran side by side, the tt pair one after the other. The noise run did
not change, and its 14 % spread between the two slow runs is the load's. At fast the time points
include the runs that stopped part way, and every such point ran through at 2 ps from the same start,
which the step correction takes into account as before.

The figures that moved, model bench, schematic:

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| bw_min_mhz | 8.01336 | 8.01003 | 6.51963 | 6.51697 | 10.1037 | 10.0905 |
| bw_max_mhz | 9.05729 | 9.05848 | 6.80965 | 6.79941 | 10.7258 | 10.7244 |
| pm_min_deg | 65.6915 | 65.6905 | 67.1721 | 67.1830 | 64.1473 | 64.1478 |
| retune_us | 0.944 | 0.944 | 1.168 | 1.152 | 0.868 | 0.880 |
| jitter_ps (estimate) | | | 4.47342 | 4.47318 | | |
| vctrl_4g_v | 0.33335 | 0.333425 | 0.34738 | 0.347364 | 0.349425 | 0.349442 |
| kvco_4g_ghz_v | 3.10882 | 3.11213 | 2.53432 | 2.53382 | 3.57209 | 3.57194 |
| lock_room_pct | 4.47006 | 4.45949 | 2.71827 | 2.71802 | 6.4347 | 6.43071 |
| bw_n16_mhz | 8.48659 | 8.49519 | 6.62966 | 6.62842 | 10.2419 | 10.2415 |
| ring_step_correction_4g_pct | 0.0358 | 0.0361 | 0.0284 | 0.0292 | 0.0403 | 0.0390 |
| largest band change in fit.json | | +0.018 % (band 6) | | +0.015 % (band 1) | | +0.036 % (band 7) |

Every band frequency that moved by more than 0.005 % lies in bands 0 to 7, which the previous pass
found still settling at 0.7 ns, and nearly all moved up. Bands 8 to 15 moved by under 0.005 %. The
figures that moved most follow from the low bands. The bandwidth at N = 10, which locks in band 5
and gives bw_max_mhz at tt and slow and bw_min_mhz at fast, fell by 0.13 % at fast and 0.15 % at
slow. That is more than the grid change of the previous pass moved it at slow (+0.07 %), so we take
it as the start's effect on an unsettled band. It stays well inside 5 to 15 MHz. KVCO at the 4 GHz lock point rose by 0.11 % at tt, and the retune
settled one reference period later at fast (0.880 against 0.868 µs) and four earlier at slow (1.152
against 1.168 µs), as the last pass found that a 0.04 % move of the fit can do. The jitter estimate
moved by 0.24 fs. The pump, divider, PFD, preset and search figures did not move, and apart from the
CPU figures nothing else moved by more than 0.25 % of itself.

### vco bench

The deck stays at 1 ps and keeps its run lengths. We looked for a cheaper run in three ways, and none
holds the 1 ps figures within 0.1 %.

- A 2 ps step stopped at fast and -40 C in the first run (band 15 at 0.25 V) at 0.631 ns with
  "Timestep too small" on node vctrl. signoff voids a deck run on any ngspice error, so the deck cannot
  fall back to 1 ps for a run that stalls (`ring-vco-gate-bank-start.md`).
- Shorter windows. The clock's consecutive periods differ by about 0.25 % in a pattern that repeats
  every two periods (`vco-odd-period-count.md`), so a single period from the second rising edge read
  up to 0.15 % high at tt and fast, -40 C. Two periods from the first rising edge read up to 0.07 %
  (tt) and 0.105 % (fast) high at -40 C, and 0.53 to 0.88 % high at fast and 125 C, where the first
  cycle runs short. Both are from the waveforms of the runs below.
- All 16 bands of one level in one transient, switching the band code every 3.3 periods, would save
  the 15 operating points (about 0.9 s of 9.8 s a run) and about a fifth of the simulated time. At
  fast and -40 C, at 0.25 V, only four bands held two periods after the second rising edge that
  followed their switch. Bands 13, 10 and 4 read within 0.025 % of their own runs, but band 7 after
  band 8, where all four bits change, read 0.53 % high (one transient of 20.3 ns, 18,564 time points,
  120 s of analysis). A longer settle after the switch takes the saving back, so it was not taken.

What changed is small. The post script reads an even number of periods (`vco-odd-period-count.md`),
and the 4 GHz point runs 1.6 ns instead of 2.6 ns, which holds its sixth rising edge and four settled
periods. It ran at 3.955 to 3.974 GHz at -40 C, and at 3.6 GHz the fourth rising edge would still
fall inside the run. Its figures moved by under 0.003 % on the same waveforms. In the decks below
only `fmax_ghz` among the rows moved, and the even rule moved it.

| figure | tt -40 C before | after | slow -40 C before | after | fast -40 C before | after (same waveforms) | fast 125 C before | after |
|---|---|---|---|---|---|---|---|---|
| fmin_ghz | 1.887 | 1.887 | 1.782 | 1.782 | 1.891 | 1.891 | 2.339 | 2.339 |
| fmax_ghz | 4.971 | 4.968 | 4.342 | 4.340 | 5.354 | 5.351 | 6.046 | 6.046 |
| overlap_pct | 71.54 | 71.54 | 74.33 | 74.48 | 66.36 | 66.36 | 59.6 | 59.6 |
| drift_pct | 19.59 | 19.59 | 16.39 | 16.39 | 19.11 | 19.11 | 15.59 | 15.6 |
| f_4g_ghz | 3.955 | 3.955 | 3.973 | 3.974 | 3.956 | 3.956 | 3.986 | 3.986 |
| duty_4g_min_pct, max | 49.99, 50.21 | 49.99, 50.21 | 49.93, 50.16 | 49.93, 50.16 | 50.05, 50.28 | 50.06, 50.28 | 50.33, 50.56 | 50.33, 50.56 |
| step_4g_pct | 7.39 | 7.347 | 5.527 | 5.49 | 7.751 | 7.751 | 5.995 | 5.995 |
| cnode_4g_ff | 12.72 | 12.8 | 10.33 | 10.41 | 17.27 | 17.27 | 19.82 | 19.82 |
| settle_drift_pct | 0.3027 | 0.3027 | 0.253 | 0.2738 | 0.2817 | 0.2962 | 0.3377 | 0.3393 |
| time points, all runs | 52,305 | 51,305 | 56,239 | 55,239 | 51,263 | | 43,961 | 42,961 |
| ngspice CPU (s) | 341 | 350 | 368 | 430 | 337 | | 363 | 326 |

CPU is the ngspice process's own user and system time, read from the process table once a second
while it ran, since the deck prints none. The first before runs started on a nearly idle machine and
the after runs met a load of about 7 on 8 cores, so their CPU rose although their time points fell
by 1,000 (1.9 %). The fast 125 C pair ran one after the other at about the same load, and the after
run took 10 % less CPU for 2.3 % fewer time points, so most of that is the load's as well. At slow the overlap moved with band 15, which is the 4 GHz band there. At
fast and 125 C drift_pct moved because the cold end's run held three periods. The other 125 C decks
were not run.

### Detector bench

The lone clock detectors and the shared strike run now run side by side, and the bench prints the
CPU of both as `cpu_s`. At tt the lone run took 43.7 s and the strike run 458.6 s of CPU, so the
lone run no longer adds to the wall. Every printed figure and every strike's line in the bench's log
(timing, flag delay and the mean's offset) came out the same as before (detector bench, tt,
schematic).

| | before | after |
|---|---|---|
| ngspice CPU (s) | 589.3 | 502.3 |
| wall (min) | 9.9 | 7.8 |

The two runs met different loads, and the decks did not change, so the CPU difference is the
machine's. The strike run itself was left as it is. A 2 ps step already failed its charge check
(`detector-step-check.md`). Three periods between strikes instead of four would leave the sensor's
mean about 0.7 mV off at slow, by our estimate from the decay in `detector-shared-runs.md`, against
the bench's own 0.5 mV check, so that was not run.

### What is left

- vco bench. Its 34 runs each start from an operating point of about 0.9 s against about 9 s of
  transient, and every run carries the two bank-unit probe devices that only band 0's first run
  reads (2 of 241 devices). Band 15's first run is sized from a 3 GHz guess, which at fast and
  -40 C ran 6.1 periods where 4.2 would do. A command bench could run 2 ps where it runs and fall
  back to 1 ps where it stalls, but each 2 ps band would still need its own check against 1 ps.
- model bench. The divider, pump and PFD decks (about 60 to 85 s a corner) still use the default
  solver. One divider phase at tt took 38.1 s of analysis with KLU against 47.3 s without, for the
  same 2,691 time points, but its figures were not compared and the bench was not run with it. The noise run's ISF transients and the lock bench's own ring
  points start from the first start with the default solver, and those files were outside this pass.
- The datasheet's tuning plot (`isetwin/plots.py`) reads band 15 at -40 C over the odd count.

## Fourth pass: the switchover bench's fault currents and the cycles bench at fast

The switchover bench cost about 2,200 s of CPU a corner in the last sign-off run and the cycles
bench about 1,800 s, against 20 and 12 minutes. This pass thins the fault currents' vertices. Every
run the benches had is still made, and the K2 output checks are unchanged.

### What was changed

Fault vertices. Each strike and flip is a PWL current with a vertex every 1 ps over its 90 ps tail.
Every vertex is a breakpoint, after which ngspice cuts its step tenfold, so a fault run placed 418
points in the 95 ps from the fault's start (strike_peak_down, tt), over four a picosecond. The tail
now has a vertex every 3 ps, as the flip deck's has, and the same 95 ps hold 61 points. The vertices
still carry exactly 5 fC.

### Tried and dropped

Snapshots. One start up to 1.69 ns, saved with `snsave` and continued by every unshifted fault run
with `snload`, would have saved about a third of each fault run. ngspice does not continue the whole
IP from a snapshot: the bias nodes jump by up to 0.47 mV at the first new point and the ring runs
0.25 % fast, which moved strike_peak_down from 2.59058 to 2.58635 periods (tt, schematic). See
`sim-snapshot-resume.md`.

Cycles at fast on 3 ps. Its powered-up start stalled at 39.6 ps on the current cells too. A 2 ps
tstep under the 3 ps maximum (a first step of 0.2 ps instead of 0.3 ps) got it through the start,
but the run then stalled at 21.05 ns, just after a reference edge, and the Vctrl nudge starts it
again from zero. Fast keeps 2 ps. `cycles-fast-coarse-step.md` has the tries and the 2 ps figures.

### Switchover at tt, before and after

Both runs are `signoff sim` at tt with one worker (schematic), on a machine loaded to about 8 on 8
cores by other runs, so their CPU carries 15 % or more of noise. The code search did not change, and
it took 286 s in the first run and 333 s in the second. Points are the rows of each run's table.

| run | points before | points after | CPU before (s) | CPU after (s) | periods before | periods after | half-periods before (%) | half-periods after (%) |
|---|---|---|---|---|---|---|---|---|
| strike_peak_down | 2,131 | 1,774 | 178.3 | 186.5 | 2.59058 | 2.59074 | 49.806 to 50.062 | 49.850 to 50.039 |
| strike_peak_up | 2,131 | 1,776 | 199.8 | 206.9 | 2.08220 | 2.08235 | 46.153 to 50.480 | 46.164 to 50.448 |
| strike_null_down | 2,164 | 1,804 | 199.5 | 173.2 | 1.83310 | 1.83321 | 49.754 to 50.368 | 49.747 to 50.384 |
| strike_null_up | 2,163 | 1,804 | 194.7 | 171.1 | 2.34093 | 2.34108 | 46.645 to 50.060 | 46.656 to 50.062 |
| strike_null_up_r1n | 2,163 | 1,804 | 195.9 | 199.9 | 1.83311 | 1.83321 | 49.749 to 50.381 | 49.748 to 50.384 |
| flip3 | 2,050 | 1,697 | 200.7 | 183.0 | 1.70759 | 1.70761 | 49.714 to 50.450 | 49.749 to 50.462 |
| flip3_ahead | 2,050 | 1,698 | 189.5 | 166.9 | 1.70621 | 1.70638 | 49.730 to 50.426 | 49.743 to 50.420 |
| flip3_behind | 2,050 | 1,697 | 189.3 | 178.2 | 1.70894 | 1.70890 | 49.719 to 50.541 | 49.742 to 50.552 |
| flip47 | 2,106 | 1,756 | 192.2 | 176.3 | 1.28594 | 1.28592 | 48.085 to 51.711 | 48.087 to 51.656 |
| probes (2) | 2,336 | 2,336 | 233.9 | 237.8 | | | | |
| all runs | 21,344 | 18,146 | 1,973.8 | 1,879.9 | | | | |
| bench | | | 2,260 (wall 38.0 min) | 2,213 (wall 37.5 min) | | | | |

The rows came out at 2.59074 periods and 46.164 to 50.448 % for the strikes, and 1.70890 periods and
48.087 to 51.656 % for the flips. The periods moved by at most 0.00017 (0.04 ps) and the half-periods
by at most 0.055 % of a period, within the 0.0003 periods and 0.06 % that a 4.5 µV change of Vctrl
gave in the third pass. The pre-fault period errors, path delays and B's lags came out equal to the
last digit printed, because the decks are equal up to the fault.

The fault runs lost 16.6 to 17.2 % of their points but only about 5 % of their CPU in these two
runs, whose load differed. The points taken out were the short steps after each vertex, which
converge in fewer Newton iterations than a full 2 ps step. ngspice's own count on the
strike_peak_down deck of each run (`rusage`, tt, schematic) gave 2,133 points and 8,080 iterations
before and 1,776 points and 7,125 iterations after, with 91 % of the time in device load in both, so
a fault run costs about 12 % less at equal load. Over the nine fault runs that is about 230 s at
tt at the sign-off run's speed, about 9 % of the bench.

### What is left

Neither budget is met. Scaled from the last sign-off run, the switchover bench now takes about
2,350 s at tt (code search about 360 s, probes 250 s, fault runs about 1,750 s) and the cycles bench
is unchanged at about 2,150 s at tt and 3,000 s at fast (2 ps).

- In a fault run about 880 of its 1,700 to 1,800 points now lie before the faults at 1.7 ns, so
  the powered-up start is half of each run. Only an earlier fault or a start shared between runs
  can cut it. ngspice's snapshots do not continue the deck, and faulting earlier than 1.7 ns needs
  the pre-fault period check (four whole periods from 0.5 ns) and the clear at 1.3 ns moved with it,
  which moves every figure and needs all three corners checked.
- The code search (7,200 to 10,000 points of the one-loop ring deck) runs in both benches at every
  corner, about 260 to 540 s each. Its band trials need 1.7 ns because the ring's bias still settles,
  so a shorter trial reads the ring fast, and the second long run is made only when the first
  lands more than 0.01 % off.
- The cycles run needs ten reference cycles, about 45 ns, and 3 ps is the coarsest step that runs
  at tt and slow. At fast 3 ps stalls part way, so the fast run at 2 ps stays the longest whole-IP
  job (22,963 points).
- The lock bench's ring and filter strike runs use the same 1 ps strike vertices and would gain the
  same way, but their rows compare the transistors with the model on the strike's shape, so that
  needs its own check.

## Fourth pass: the lock bench's main step and strike runs

In the sign-off run of d43ea4c, whose lock code is the one this pass started from, the lock bench
took 4134 / 3901 / 4724 s of CPU and 64 / 61 / 73 minutes of wall at tt / slow / fast, the longest
job and the largest CPU of that run. Its aim is 25 CPU minutes and 30 minutes of wall a corner. We
tried a 4 ps step for the main run and shorter strike runs. Only the shorter ring strike run is
kept, and it saves about 2,000 time points a corner, under 2 % of the bench.

### A 4 ps main run, tried and dropped

The sign-off run's main deck at each corner was run for 26 ns at 1 ps with the untrimmed preset,
and at 4 ps with the preset raised by the trim that a 4 ps start run gives (the sign-off run's 3 ps
start deck at 4 ps). The 3 ps rows are the first 25.5 ns of the sign-off run's own main run. The
table gives the largest shift against the 1 ps run of every rising edge before 25.5 ns (7 reference
edges, 6 divided edges and about 100 ring edges) and of every divided minus reference error
(schematic, `lockrun.edges_moved`).

| corner | step | trim (mV) | reference (ps) | divided (ps) | ring (ps) | divided minus reference (ps) | points |
|---|---|---|---|---|---|---|---|
| tt | 3 ps | 0.787 | 0.49 | 0.42 | 0.52 | 0.58 | 8,625 |
| tt | 4 ps | 1.435 | 1.14 | 1.02 | 0.44 | 1.02 | 6,581 |
| slow | 3 ps | 0.751 | 0.42 | 0.51 | 0.21 | 0.09 | 8,590 |
| slow | 4 ps | 1.326 | 0.87 | 1.70 | 1.25 | 0.83 | 6,460 |
| fast | 3 ps | 0.732 | 0.71 | 0.65 | 0.40 | 0.74 | 8,598 |
| fast | 4 ps | | stopped at 0.385 ns | | | | |

At tt every reference edge of the 4 ps run comes 1.14 ps late, a fixed offset on the reference
buffer's fast output edge, against 0.49 ps at 3 ps. At slow the divided edges move by 1.70 ps and the
ring edges by 1.25 ps, so the trim no longer holds the ring's frequency there. At fast the 4 ps
start run stopped with "Timestep too small" at 0.385 ns, and the main deck at 4 ps, trimmed by the
square law from the 1 and 3 ps start runs (1.373 mV), stopped at the same time. On the whole IP,
4 ps had failed one probe start in eight. The main run therefore stays at 3 ps, and no full run was
made at 4 ps. The 3 ps step keeps every edge and error within 0.74 ps of the 1 ps run at every corner.

The 1 ps runs took 589 / 610 / 645 s of CPU for 25,585 points (tt / slow / fast). The 4 ps windows
took 262 s (tt) and 200 s (slow), and the 4 ps start runs 53 s and 48 s for about 1,375 points. The
4 ps start frequency lay 1.82 (tt) and 1.76 (slow) times the 1 to 3 ps difference from the 1 ps one,
against 1.875 from the square law, so the 3 ps start run still sets the strike runs' Vctrl.

### The ring strike run stops a cycle sooner

Read from the strike tables of the sign-off run (schematic), the displacement of each compared edge
after the strike and the model's own are as follows (ps).

| corner | strike | first edge | second edge | third edge | error (%) |
|---|---|---|---|---|---|
| tt | ring, transistors and model | -0.773, -0.628 | -0.639, -0.526 | -0.505, -0.411 | 23.06 |
| tt | filter, transistors and model | -1.066, -1.137 | -1.834, -1.863 | -1.836, -1.797 | 3.78 |
| slow | ring | -1.023, -0.881 | -0.916, -0.790 | -0.772, -0.670 | 16.04 |
| slow | filter | -0.789, -0.846 | -1.568, -1.637 | -1.740, -1.803 | 3.81 |
| fast | ring | -0.600, -0.450 | -0.517, -0.345 | -0.385, -0.248 | 38.21 |
| fast | filter | -1.355, -1.393 | -1.701, -1.798 | -1.524, -1.508 | 5.36 |

The ring displacement peaks at the first edge, and its largest difference from the model lies at
the first edge at tt and slow and at the second at fast. The ring run now stops 0.6 of a period after
the second edge (`RING_AFTER`), and the clean and filter runs keep their three edges, because the
filter displacement still rises at the third edge at slow. The ring run is the same deck up to its
new stop. The sign-off run's tables cut at that stop give the same six strike figures at all three
corners. The run at slow is in the table below.

### The strike one cycle sooner, tried and dropped

Striking in the first compared cycle instead of the second, with the shorter ring run, cut the
three strike runs from 36,189 to 28,144 time points at tt. The strike runs were made from the
sign-off run's start runs (slow and fast, alone) and in the tt bench (schematic).

| figure | tt before | tt sooner | slow before | slow sooner | fast before | fast sooner |
|---|---|---|---|---|---|---|
| ring strike, transistors (ps) | -0.773 | -0.831 | -1.023 | -1.022 | -0.600 | -0.528 |
| ring strike error (%) | 23.06 | 32.29 | 16.04 | 15.96 | 38.21 | 27.53 |
| filter strike, transistors (ps) | -1.836 | -1.817 | -1.740 | -1.743 | -1.701 | -1.733 |
| filter strike error (%) | 3.78 | 2.68 | 3.81 | 3.75 | 5.36 | 3.58 |

The model's figures did not move. The transistors' ring displacement moved by 0.058 ps at tt and
0.072 ps at fast, against 0.001 ps at slow, so the loop's state at the strike still matters there,
as in the third pass. This saving moves a figure by more than we can call noise, so it was dropped.

### Checks and cost

The lock bench ran at tt with one worker, with the sooner strike of the last section (`signoff
sim`, schematic). Its characterisation, its start runs and its main run came out as in the sign-off
run: characterisation.json, the main run's table and track.csv are byte for byte equal, and so are
the 35 figures it prints outside the strike runs (phase error 12.5213 ps, drift 2.27561 ps, model
agreement 3.52324 %, pulse margin 3.04441), as well as the strike runs' Vctrl and both model
displacements. At slow the three strike runs of the committed code ran alone from the
sign-off run's start runs, and then the whole bench ran at slow with one worker on the committed
code. The clean and filter tables are byte for byte those of the sign-off run, every row of the
shorter ring table but its last (which falls on the new stop) equals the sign-off run's row, and
the bench printed every one of its 43 figures other than CPU and wall as the sign-off run did. Its
characterisation.json, main run table and track.csv are byte for byte equal as well.

CPU is ngspice's own time as the bench prints it, and points are rows of each run's table. The
sign-off run had 8 jobs on 8 cores. The runs of this pass shared the machine with other benches at
a load of about 8, but the same 68,958 points of the tt main run took 2073 s here against 2547 s in
the sign-off run, so compare points across columns and CPU within a column.

| run | tt, sign-off run | tt, this pass (sooner strike) | slow, sign-off run | slow, this pass (committed) |
|---|---|---|---|---|
| characterisation | 245.6 s | 213.0 s | 239.0 s | 217.3 s |
| start, 1 ps | 5,420 points, 146.9 s | 5,420, 120.2 s | 5,420, 142.2 s | 5,420, 152.0 s |
| start, 3 ps | 1,832, 65.2 s | 1,832, 56.0 s | 1,821, 56.0 s | 1,821, 62.6 s |
| main run, 3 ps | 68,958, 2547.3 s | 68,958, 2072.8 s | 71,127, 2387.8 s | 71,127, 2081.6 s |
| clean strike | 11,821, 362.9 s | 9,807, 298.7 s | 11,820, 340.6 s | 11,820, 303.6 s |
| ring strike | 12,184, 395.5 s | 8,160, 217.8 s | 12,181, 380.9 s | 10,169, 323.9 s |
| filter strike | 12,184, 367.1 s | 10,177, 304.4 s | 12,184, 351.1 s | 12,184, 361.3 s |
| bench CPU (lock_cpu_s) | 4133.7 s | 3285.8 s | 3900.8 s | 3506.1 s |
| bench wall | 64.2 min, 3 workers | 55.3 min, 1 worker | 61.2 min, 3 workers | 59.3 min, 1 worker |

With the committed code the bench runs 112,541 points at slow against 114,553 (1.8 % fewer), and
the tt ring run loses about as many. The wall does not move, because the strike runs go beside the main
run. In the sign-off run the wall is the characterisation, the 1 ps start run and the main run one
after another, about 3, 3 and 43 minutes at tt.

### What is left

Neither aim is met, and none of the levers of this pass reaches it. The main run alone is 2073 to
2547 s of CPU at tt and 35 to 43 minutes of wall, depending on the load, against 25 CPU minutes and
30 minutes of wall for the whole bench. Its length is set by the arm at the logic's lock count and
its step by the 1 ps check, and 4 ps failed that check at every corner.

- A step between 3 and 4 ps was not tried. From 3 to 4 ps the reference edges' shift grew from 0.49
  to 1.14 ps at tt, faster than the square of the step, so 3.5 ps would sit near the 1 ps limit and
  would need the same check at three corners.
- The pump deck of `characterise_lock` measures all 16 codes, while the lock bench reads codes 0,
  11 and 15. Three codes would save about 25 s of CPU a corner, beside the ring runs, so no wall.
- Strike runs on a shared time grid. A clean run with a zero-charge copy of a strike's source shares
  that struck run's grid and could run at 3 ps, but the ring strike's time comes from a clean run, so
  that takes four runs at 3 ps, about as many points as three at 2 ps.
- `.option acct` was not run in this pass. The third pass found 3.6 Newton iterations a point and
  no tolerance that saves any.
