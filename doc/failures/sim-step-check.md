# Maximum time step of the lock and whole-IP decks

The lock and whole-IP decks ran at a 2 ps maximum step, checked against 1 ps only on a lone ring at tt.
On the whole IP at fast, 2 ps had been 2.1 ps off a 1 ps run on the output's edges. We compared 1, 2 and
3 ps on both decks at every corner. Each deck is the one the sign-off run wrote, with its own codes and
Vctrl, changed only in its step and stop:

- the cycles deck (whole IP started in lock) over its first 6.5 ns, which holds the powered-up start,
  the release and the first divided edges, comparing the rising and falling edges of clk_a, clk_b,
  clk_out, div_a and div_b after 0.5 ns;
- the lock deck (one loop from its preset and the 0.2 ns phase error) over its first 25 ns, comparing
  the edges of clk and div.

Each edge is paired with the nearest edge of the same direction in the 1 ps run. CPU is ngspice's own
time for one run on one thread, on a machine shared with other runs, so it carries about 15 % of noise.

| deck | corner | step | largest edge difference (ps) | CPU (s) | time points | iterations a point |
|---|---|---|---|---|---|---|
| whole IP (cycles deck) | tt | 1 ps | - | 320 | 6550 | 3.35 |
| whole IP (cycles deck) | tt | 2 ps | 1.84 (clk_out) | 185 | 3328 | 4.25 |
| whole IP (cycles deck) | tt | 2 ps, warp taken out | 0.73 (clk_out) | 178 | 3331 | 4.33 |
| whole IP (cycles deck) | tt | 3 ps | 4.69 (clk_out) | 133 | 2218 | 4.34 |
| whole IP (cycles deck) | tt | 3 ps, warp taken out | 2.02 (clk_out) | 123 | 2218 | 4.33 |
| whole IP (cycles deck) | slow | 1 ps | - | 280 | 6550 | 3.07 |
| whole IP (cycles deck) | slow | 2 ps | 1.47 (clk_out) | 140 | 3300 | 3.75 |
| whole IP (cycles deck) | slow | 2 ps, warp taken out | 0.66 (clk_out) | 176 | 3300 | 3.75 |
| whole IP (cycles deck) | slow | 3 ps | 3.89 (clk_out) | 106 | 2218 | 4.02 |
| whole IP (cycles deck) | fast | 1 ps | - | 292 | 6553 | 3.62 |
| whole IP (cycles deck) | fast | 2 ps | 2.09 (clk_out) | 211 | 3300 | 4.17 |
| whole IP (cycles deck) | fast | 2 ps, warp taken out | 0.98 (clk_out) | 154 | 3300 | 4.17 |
| whole IP (cycles deck) | fast | 3 ps | 6.01 (clk_out) | 121 | 2219 | 4.74 |
| whole IP (cycles deck) | fast | 3 ps, trtol=1 | 5.97 (clk_out) | 132 | 2224 | 4.75 |
| whole IP (cycles deck) | fast | 3 ps, chgtol=1e-16 | 4.30 (clk_out) | 195 | 3191 | 4.33 |
| whole IP (cycles deck) | fast | 3 ps, vntol=1e-5 | 6.00 (clk_out) | 135 | 2219 | 4.67 |
| lock | tt | 1 ps | - | 367 | 25086 | 3.10 |
| lock | tt | 3 ps | 8.95 (div) | 142 | 8424 | 3.60 |
| lock | tt | 3 ps, warp taken out | 0.70 (div) | 123 | 8424 | 3.61 |
| lock | slow | 1 ps | - | 329 | 25086 | 3.02 |
| lock | slow | 3 ps | 9.15 (div) | 128 | 8425 | 3.53 |
| lock | slow | 3 ps, warp taken out | 0.34 (div) | 133 | 8425 | 3.52 |
| lock | fast | 1 ps | - | 307 | 25086 | 3.19 |
| lock | fast | 2 ps | 3.30 (div) | 215 | 12589 | 3.43 |
| lock | fast | 3 ps | 9.15 (div) | 117 | 8424 | 3.75 |
| lock | fast | 3 ps, warp taken out | 0.87 (div) | 128 | 8424 | 3.73 |

## Why a coarser step differs

Almost all of the difference is a steady drift. The coarse-step ring runs slow by a fixed share, so its
edges fall further behind the 1 ps run's with every period. Fitting the drift of clk_a gives 0.017 to
0.026 % at 2 ps and 0.046 to 0.064 % at 3 ps, close to the square of the step as the trapezoidal rule's
period error predicts. Over 6.5 ns that alone is 1.3 to 1.5 ps at 2 ps and 3 to 4 ps at 3 ps, and over
25 ns of the lock deck it reaches 9 ps at 3 ps.

Two smaller parts sit on top of it. The first edges after the start differ by 0.2 to 0.3 ps at 2 ps and
0.5 to 0.65 ps at 3 ps. The output path (clkmux and outbuf into the tile's 50 fF) places its edges later
than the 1 ps run does, by 0.3 to 0.6 ps at 2 ps and 0.6 to 2.2 ps at 3 ps, and this does not grow
with time. It is a real integration error, not a reading error: taking every third point of the 1 ps
run moves the clk_out crossings by under 0.02 ps. The 2.1 ps seen before at fast on the output is 1.5 ps
of drift plus about 0.6 ps of this output path.

## Tolerances and breakpoints

Tighter step control does not remove either part at 3 ps for less than a 2 ps step costs.

- `trtol=1` changed nothing (2224 points against 2219). The truncation test never limits the step,
  because its floor `chgtol` of 10 fC is far above the charge of any node here (0.1 fC of wire, 35 fC
  on the 50 fF load).
- `chgtol=1e-16` lets the truncation test act. The run then took 3191 points with 572 rejected, cost
  as much as a 2 ps run, and was still 4.3 ps off.
- `vntol=1e-5` saved 1.4 % of the Newton iterations and moved no edge by more than 0.01 ps.
- A breakpoint only helps at a source's corner, and ngspice already steps onto every corner of the
  reference and control sources. The errors sit on the clock edges inside the IP.

## Taking the drift out

The drift is the same as a small offset of Vctrl (0.6 to 0.8 mV at 3 ps, 0.2 to 0.3 mV at 2 ps). Each
coarse run was repeated with its Vctrl raised by the drift divided by the band's KVCO ("warp taken
out" in the table). What is left is the start and the output path.

The lock deck then matches 1 ps within 0.34 to 0.87 ps at 3 ps at every corner. The lock bench now
runs its short start run twice, at 1 ps and at 3 ps, raises the preset of its long run by the Vctrl
that gives the 3 ps ring the 1 ps start frequency, and runs at 3 ps. It prints the slowdown
(step_slowdown_pct) and the trim (vctrl_trim_mv).

The strike runs are the exception. A strike is read as the difference between a struck run and a clean
one, and at 3 ps the two runs' time points part after the strike, so their edges scatter against each
other. In the first lock run at 3 ps (tt) the ring clock's displacement after the ring strike wandered
between -1.28 and -1.50 ps over 2 ns where it should stay flat, against -1.52 to -1.55 ps at 2 ps in
the sign-off run, and ring_strike_ps came out at -1.14 ps against -1.46 ps. The strike runs therefore
run at 2 ps. Their start is moved from the locked Vctrl of the 3 ps run by the difference of the two
steps' trims, which a third short start run at 2 ps gives. From one locked state at tt the ring
strike moved the divided edge by -1.54 ps at 1 ps, -1.66 ps at 2 ps and -1.14 ps at 3 ps, and the filter
strike by -1.95, -1.79 and -1.73 ps. The 2 ps runs stay within 0.2 ps of 1 ps, inside the 1 ps match,
but that is 8 % of the displacement that the strike rows judge.

The whole IP keeps 2 ps at every corner. Its benches search Vctrl at their own step, which takes the
drift out in the same way, and with the drift out 2 ps is within 0.73, 0.66 and 0.98 ps of 1 ps at tt,
slow and fast. At 3 ps the output path alone stays 1 to 2 ps off (2.0 ps at tt with the drift out), so 3 ps
does not meet the 1 ps match.

## Cost

CPU of one bench at one corner, from `signoff sim` with every ngspice run on one thread, in minutes.
The machine was shared with other runs, and the same characterisation took 6.6 and 7.6 minutes in two
runs at tt, so the figures carry about 15 % of noise.

| bench | step | tt | slow | fast |
|---|---|---|---|---|
| lock, sign-off run | 2 ps | 42.4 | 41.0 | 43.8 |
| lock, strike runs at 3 ps | 3 ps | 27.8 | | |
| lock | 3 ps, strike runs at 2 ps | 35.7 | 34.1 | 40.2 |
| cycles, sign-off run | 2 ps | 28.0 | 25.8 | 26.9 |
| switchover, sign-off run | 2 ps | 15.4 | 14.0 | 15.8 |

In the lock bench at slow the 3 ps lock run took 16.8 minutes of the 34.1, the three strike runs 7.9,
the characterisation 6.9 and the three short start runs 2.4. The whole-IP benches are unchanged. At
3 ps a whole-IP run costs about 0.6 of a 2 ps run (table above), which would bring cycles to about
17 minutes and switchover to about 10, but the step does not meet the 1 ps match there.
