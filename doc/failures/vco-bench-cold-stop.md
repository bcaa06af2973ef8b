# vco bench runs too short at slow and -40 C

The vco bench runs each band at 0.25 V and 0.5 V of vctrl in its own transient from a held ring
node, then the 4 GHz point at its own temperature and at both ends of the range. Each run was as
long as 0.5 ns plus 3.2 periods of a fixed table, scaled by band from 4 GHz, which was set from the
slow corner at 125 C. The ring runs 15 to 19 % faster hot than cold, so once the range rows were
judged at -40 and 125 C the slow corner at -40 C left band 15 without its third rising edge. The
deck's `last` measure found nothing and no figure came out (vco bench, slow, -40 C, schematic).

## Fix

Each run is now sized from the ring's own speed at the temperature the deck runs at. The sweep
goes from band 15 down. Band 15 at 0.25 V is predicted at 3 GHz, band 14 at a period 10 % longer
than band 15's, and every lower band at the ratio of the two bands above it. The 0.5 V point takes
its own band's 0.25 V period scaled as in the band above. The step between adjacent bands shrinks
towards band 0 (from 7.4 % at the top to 3.3 % at the bottom over tt and slow at -40 C and tt at
125 C), so the ratio errs long.

The figures now start at the ring's second rising edge instead of at 0.5 ns. The first cycle after
the held start ran 1.35 % short at tt and 2.08 % short at fast, both at 125 C, while every later
period agreed within 0.5 %. The first edge came 0.69 to 0.96 periods after the start in every
run of the six final ones below, so a run of 4.2 predicted periods holds the fourth edge with 6 %
to spare on the prediction. A run with fewer than four rising edges fails the post script
and the deck's own measure.

The 4 GHz point runs at the deck's temperature for 2.6 ns, as before. Each end of the range that
the deck is not already at gets a 1.37 ns run, enough for a lock point 27 % below 4 GHz. The deck
reads its temperature from a marker source on `temper`, and the post script takes each end run by
the temperature it recorded, so a missing end fails.

## Figures at both ends of the range

Final deck, vco bench, schematic. S is the 4 GHz band's span and D its step to the next band's
search point, both as shares of 4 GHz, and the room is the lock point's distance to the nearer end
of its band. At slow and -40 C the 4 GHz band is band 15, which has no band above it, so D is the
step from band 14.

| corner | temperature | fmin (GHz) | fmax (GHz) | overlap (%) | 4 GHz band | Vctrl (V) | room (%) | S (%) | D (%) | drift (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 1.887 | 4.971 | 71.5 | 14 | 0.327 | 6.95 | 22.6 | 7.39 | 19.6 |
| tt | 125 C | 2.349 | 5.609 | 64.6 | 11 | 0.341 | 5.40 | 14.8 | 5.76 | 16.7 |
| slow | -40 C | 1.782 | 4.342 | 74.3 | 15 | 0.401 | 8.54 | 21.6 | 5.53 | 16.4 |
| slow | 125 C | 2.225 | 4.868 | 62.2 | 13 | 0.346 | 5.46 | 14.2 | 5.56 | 16.3 |
| fast | -40 C | 1.891 | 5.354 | 66.4 | 13 | 0.336 | 7.54 | 21.8 | 7.75 | 19.1 |
| fast | 125 C | 2.339 | 6.046 | 59.6 | 10 | 0.376 | 7.09 | 14.3 | 6.00 | 15.6 |

Every range row holds at both ends. The plan's 10 % to spare does not: fmin is 6.0 % under 2.5 GHz
at tt and 125 C and 6.4 % at fast and 125 C, and fmax is 8.6 % over 4.0 GHz at slow and -40 C.

## Attempts

Every run below is the vco bench through `signoff sim`, schematic. The simulated time is the sum
over its 34 transients. The CPU is the whole `signoff sim` on a machine shared with other runs
(load 5 to 10 on 8 cores), so it moves by up to half with the load and the simulated time is the
better guide.

| deck | corner, temperature | result | simulated time | CPU |
|---|---|---|---|---|
| fixed table, 0.5 ns start | slow, -40 C | no figure, band 15 at 0.25 V ended before its third rising edge after 0.5 ns | 56.2 ns up to the stop | 334 s |
| band above with 15 % added, 0.5 ns start | slow, -40 C | figures | 63.3 ns | 423 s |
| band above with 15 % added, 0.5 ns start | tt, -40 C | figures | 59.9 ns | not taken apart from a failed 125 C run beside it |
| band above with 15 % added, 0.5 ns start | tt, 125 C | figures | 53.6 ns | 339 s |
| ratio of the two bands above, 0.5 ns start | slow, -40 C | figures | 59.6 ns | 424 s |
| ratio of the two bands above, 0.5 ns start | fast, 125 C | figures | 50.3 ns | 305 s |
| final, from the second rising edge | tt, -40 C | figures | 51.8 ns | 348 s |
| final, from the second rising edge | tt, 125 C | figures | 44.2 ns | 384 s |
| final, from the second rising edge | slow, -40 C | figures | 55.8 ns | 602 s |
| final, from the second rising edge | slow, 125 C | figures | 47.6 ns | 276 s |
| final, from the second rising edge | fast, -40 C | figures | 50.8 ns | 312 s |
| final, from the second rising edge | fast, 125 C | figures | 43.5 ns | 491 s |

The fixed table would have run 65.3 ns at every corner and temperature. Side by side at slow and
125 C on the same machine at the same time, the fixed table took 436 s of CPU and the final deck
313 s, with fmin 2.224 against 2.225 GHz, fmax 4.870 against 4.868 GHz and overlap 62.3 against
62.2 %. On the waveforms of the 0.5 ns start runs at slow, -40 C and fast, 125 C, the window
from the second rising edge moved fmax by 0.05 %, left fmin unchanged and moved the overlap by 0.1
and 0.2 points. A start at 0.25 ns alone was not enough, because at tt and 125 C it still took in
the short first cycle and moved band 0 by 0.33 %.

The strike sensor's `trip` output stays high until 0.65 to 0.92 ns after the held start in every
band, so `trip_clean_max_v` reads the sensor's own start (0.69 to 0.74 V) with either window and
says nothing about clean operation.
