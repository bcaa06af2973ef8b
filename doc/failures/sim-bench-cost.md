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
