# Flipped PFD flop: handover latency at slow

The switchover bench at slow (schematic, band 13, pump code 11) gave 3.05 output periods from a flipped UP flop in loop A to the healthy loop, against the 3-period row, with a path delay of 230.7 ps from the selected clock to clk_out. The bench flipped the flop at one fixed time (2.6 ns). Because the selector retimes the handover on the healthy clock, the figure depends on where in the output period the flip lands, so we traced the chain and then moved the flip.

## The chain at slow

The bench's flip deck was rerun at slow with the nets of the chain saved (schematic, 2 ps step, flip at 2.6 ns). Every time is a mid-rail crossing.

| step | from | to | time (ps) |
|---|---|---|---|
| flip reaches the PFD | flip | up rises | 15.7 |
| pulse detector threshold | up | upd | 170.1 |
| sticky flag | upd | upw_a | 27.0 |
| fault gates | upw_a | fault_a | 21.8 |
| coincidence window | fault_a | late_a | 115.9 |
| request latch | late_a | req | 34.8 |
| request buffer | req | req_d1 | 6.1 |
| flip to request at side B | flip | req_d1 | 391.4 |

Side B samples the request while its pulse p1 is high, and p1 closes 79 ps after each edge of clk_b. The request reached side B at 2991.4 ps and missed the edge at 2888.3 ps, whose p1 closed at 2967.3 ps. It was taken on the next edge (3012.6 ps). The flops then acted at 3147 ps, sel rose at 3169.6 ps and the decode enabled /B at 3184.8 ps. Because the new polarity keeps the output's level, the first edge through B is the healthy clock's next edge (3133.0 ps on clkb_b), which reached clk_out 229.5 ps later at 3362.5 ps.

So the time from the flip to the healthy loop's first output edge is the request time, then a wait for a sample, then half a period to the next healthy edge and one path delay.

| share | slow (ps) | periods |
|---|---|---|
| flip to request at side B | 391.4 | 1.57 |
| latest request a sample takes, after its edge | -64 | -0.26 |
| wait for the next sample | 0 to 125 | 0 to 0.5 |
| sampling edge to the next healthy edge | 125 | 0.5 |
| path delay, loop clock to clk_out | 230.7 | 0.92 |
| next rising edge, when the first healthy edge is a falling one | 0 or 125 | 0 or 0.5 |

A sample takes a request that arrives up to about 64 ps after the healthy edge, because p1 closes 79 ps after the edge and the latch needs about 15 ps of setup (requests 10 and 12 ps ahead of the close still missed in attempts 2 and 3). The row counts rising output edges, so when the first edge through B falls the figure takes the next rise. The first handover loses up to half a period waiting for a sample and up to half a period more waiting for a rising edge, and the best case is about 2.73 periods. The plan's budget of at most 2.3 T plus a wait of 0.5 T counted any edge. The window also runs longer in the IP (115.9 ps) than in its stage deck (93 ps at slow) and the plan's 60 to 100 ps.

## The flip's phase

The switchover bench now flips the flop at 2.6 ns and at 62.5, 125 and 187.5 ps after it, and the row takes the worst. It then gave these figures (schematic). The four flip runs cost 502, 532 and 526 s of CPU at slow, tt and fast, out of 1069, 1152 and 1109 s for the whole bench.

| flip time (ns) | slow (periods) | tt (periods) | fast (periods) |
|---|---|---|---|
| 2.6 | 3.05 | 2.82 | 2.67 |
| 2.6625 | 2.80 | 2.57 | 2.42 |
| 2.725 | 3.55 | 2.32 | 2.17 |
| 2.7875 | 3.30 | 3.07 | 1.92 |

The bench's slow flip deck with the flip at 2.7 ns gave 3.65 periods. There the first edge through B was a falling one, 3.18 periods after the flip.

On the ring with 9 % more current (4.0 GHz in band 13 at every corner) and with the flip injected as a
piecewise-linear current that carries exactly 5 fC, the sign-off run gave 3.06 / 3.53 / 2.66 periods at
tt / slow / fast, worst of the four phases (switchover bench, schematic). The faster ring moved the slow
figure by 0.03 periods only, because the chain above is set by the pulse detector and the selector.

## Attempts

| attempt | change | bench and corner | figure (schematic) |
|---|---|---|---|
| 1 | present design | switchover, slow, flip at 2.6 ns | 3.05 periods |
| 1 | present design | bench's flip deck, slow, flip at 2.7 ns | 3.65 periods |
| 2 | both sides of the selector take the request straight from the SR latch (req and req_n), without the two buffers | bench's flip deck, slow, flip at 2.6 and 2.7 ns | 3.05 and 3.65 periods |
| 3 | window resistors 20 kohm in place of 28 kohm | bench's flip deck, slow, flip at 2.6 and 2.7 ns | 3.05 and 3.65 periods |

Attempt 2 brought the request to side B 15.4 ps sooner (req_n fell at 2976.0 ps), but the latch's weak pull-down could not carry the sample through before p1 closed. At 2.7 ns req_n fell 10 ps before p1 closed and the sample still missed. It changed no figure, so it was dropped.

Attempt 3 shortened the window in the IP from 115.9 to 103.1 ps only, because most of it is gate delay there. The request then reached side B 11 ps after p1 closed at 2.6 ns and 12 ps ahead of it at 2.7 ns, and both samples still missed. It was dropped as well.

## What it would take

With rising edges counted, every phase within 3 periods needs the flip-to-request time under about 210 ps at slow, which is less than the pulse detector's threshold alone. The threshold cannot drop by much, because it must stay at least twice the widest locked pulse (72.3 ps at slow in the last lock run, against 171.9 ps). Counting the first healthy edge of either direction, the worst phase needs about 60 ps less. That would be within reach with three cuts together. The window would come down to about 80 ps in the IP at slow, which takes faster gates and not only a smaller RC, and must still exceed the skew of the two loops' divided edges. The request latch would drive the sample latches harder, and the threshold would sit near 2.2 locked pulses. Each must be checked against the reference-loss case and the lock bench at every corner.

A handover with its worst case inside 3 periods under the rising-edge count needs another retiming scheme, not a faster gate.

## The shorter chain

Three changes took about 180 ps out of the time from the flip to the request at side B at slow. The
pulse detector now times only the unmatched part of a PFD pulse (UP and not DN, DN and not UP)
against one copy of the PFD reset path. In lock that part is the static phase error and the skew
of the two flops, while a flipped flop or a stopped reference leaves a lone pulse, so the
threshold came down from 171.9 to 45.5 ps (pfd bench, slow, schematic). The coincidence window is one RC stage
between lvt gates instead of two stages between 1-fin rvt gates, 56.6 ps in place of 115.9 ps. The
flag gates and the request latch pull down with 2 fins instead of 1.

The window must still hold both flags when the reference stops. A whole-IP run at slow with both
loops started alike and the reference stopped after its 5 ns edge put the divided edges of A and B
within 0.1 ps of each other and their DN flags 0.2 ps apart. The window measured 55.8 ps there, the
latch froze and sel stayed (schematic, 413 s of CPU). Two identical loops show no skew of their
own, so the window is sized for the static phase error row of each loop (10 ps), the reference
buffer's skew (5 ps) and the detectors' mismatch, which has not been simulated.

The chain below is the UP flop of loop A flipped 101.6 ps after a rising edge of B in the flip
deck (slow, schematic), against the switchover run before the change. Every time is a mid-rail
crossing, in ps.

| step | from | to | before | after |
|---|---|---|---|---|
| flip reaches the PFD | flip | up rises | 15.7 | 19.9 |
| threshold and sticky flag | up | upw_a | 197.1 | 74.7 |
| fault gates | upw_a | fault_a | 21.8 | 18.3 |
| coincidence window | fault_a | late_a | 115.9 | 56.6 |
| request latch | late_a | req | 34.8 | 34.0 |
| request buffer | req | req_d1 | 6.1 | 9.4 |
| flip to request at side B | flip | req_d1 | 391.4 | 212.9 |

The rest of the path is unchanged. A sample still takes a request that arrives up to about 64 ps
after the healthy edge (taken at 64.5 ps, missed at 78 ps, flip deck, slow), and the path from
the loop clock to clk_out is 231.3 ps (flip deck, slow) and 230.7 ps (switchover, slow).

The flip deck (`benches/flip.py`) flips the UP or the DN flop of either loop at eight phases
within half an output period, 32 cases a corner. It gave these figures (schematic).

| corner | worst (periods) | its phase after the healthy edge | flip to request | window | path |
|---|---|---|---|---|---|
| tt | 1.73 | 7.4 ps | 164.7 ps | 49.5 ps | 188.7 ps |
| slow | 2.46 | 116.8 ps | 209.1 ps | 56.6 ps | 231.3 ps |
| fast | 1.60 | 7.4 ps | 133.4 ps | 43.5 ps | 158.2 ps |

Request and window times are medians over the 32 cases. The UP and DN runs cost 1097 and 1173 s of
CPU at tt, 1045 and 1123 s at slow and 1320 and 1422 s at fast, and the recorded ring 40 to 58 s.
Every case handed over, no healthy loop raised a flag, and when the reference stopped both loops
flagged 0.1 to 0.3 ps apart, well inside the window, so the latch froze and both holds were set. Its loops run in phase, as two loops locked to one
reference do. At slow the latency fell from 1.92 to 1.51 periods as the flip moved from 7.4 to
101.2 ps after the healthy edge, and rose to 2.46 periods at 116.8 ps, where the request missed its
sample and the first edge through B was a falling one (flip deck, slow, schematic). The switchover
bench, whose loop B runs one ring stage ahead of A, gave 2.04, 2.78, 2.53 and 2.29 periods for its
four flip times at slow (switchover, slow, schematic), so the row is met there at 2.78 periods.

Note that the two decks differ by up to half a period. With the loops in phase the edge that
samples the request also passes through the faulty loop's input, so the output moves at the
handover edge. With B 30 ps ahead the sample sees A's old level and the output keeps it, so its
first edge comes through B half a period later. The switchover run at 2.6 ns took its request 53 ps after
B's edge, 11 ps short of the latest sample. A flip about 11 ps later would miss that sample and, by
the slope between the run at 2.6 ns and the one at 2.6625 ns, take about 2.99 periods. That case was
not run.
