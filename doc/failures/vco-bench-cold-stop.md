# vco bench runs too short at slow and -40 C

The vco bench runs each band at 0.25 V and 0.5 V of vctrl in its own transient from a held ring
node, then the 4 GHz point at its own temperature and at both ends of the range. Each run was as
long as 0.5 ns plus 3.2 periods of a fixed table, scaled by band from 4 GHz, which was set from the
slow corner at 125 C. The ring runs 15 to 19 % faster hot than cold, so once the range rows were
judged at -40 and 125 C the slow corner at -40 C left band 15 without its third rising edge. The
deck's `last` measure found nothing and no figure came out (vco bench, slow, -40 C, schematic).
The same table ran 0.2 to 1.5 periods longer than needed at 125 C.

## Fix

Each run is now sized from the ring's own speed at the temperature the deck runs at. The sweep
goes from band 15 down. Band 15 at 0.25 V is predicted at 3 GHz, band 14 at 10 % below band 15,
and every lower band at the ratio of the two bands above it. The 0.5 V point takes its own band's
0.25 V period scaled as in the band above. The step between adjacent bands shrinks towards band 0
(from 7.4 % at the top to 3.3 % at the bottom over tt and slow at -40 C and tt at 125 C), so the ratio errs long.

The figures now start at the ring's second rising edge instead of at 0.5 ns. The first cycle after
the held start ran 1.35 % short at tt and 2.08 % short at fast, both at 125 C, while every later
period agreed within 0.5 %. The first edge came 0.69 to 0.96 periods after the start over every
run at slow and -40 C and fast and 125 C, so a run of 4.2 predicted periods holds the fourth edge
with 6 % to spare on the prediction. A run with fewer than four rising edges fails the post script
and the deck's own measure.

The 4 GHz point runs at the deck's temperature for 2.6 ns, as before. Each end of the range that
the deck is not already at gets a 1.37 ns run, enough for a lock point 27 % below 4 GHz. The deck
reads its temperature from a marker source on `temper`, and the post script takes each end run by
the temperature it recorded, so a missing end fails.

## Attempts

Every run below is the vco bench through `signoff sim`, schematic. The simulated time is the sum
over its 34 transients. The CPU is the whole `signoff sim` on a machine shared with other runs
(load 7 to 10 on 8 cores), so it moves by up to half with the load and the simulated time is the
better guide.

| deck | corner, temperature | result | simulated time | CPU |
|---|---|---|---|---|
| fixed table, 0.5 ns start | slow, -40 C | no figure, band 15 at 0.25 V ended before its third rising edge after 0.5 ns | 56.2 ns up to the stop | 334 s |
| band above with 15 % added, 0.5 ns start | slow, -40 C | figures | 63.3 ns | 423 s |
| band above with 15 % added, 0.5 ns start | tt, -40 C | figures | 59.9 ns | not taken apart from a failed 125 C run beside it |
| band above with 15 % added, 0.5 ns start | tt, 125 C | figures | 53.6 ns | 339 s |
| ratio of the two bands above, 0.5 ns start | slow, -40 C | figures | 59.6 ns | 424 s |
| ratio of the two bands above, 0.5 ns start | fast, 125 C | figures | 50.3 ns | 305 s |
| final, from the second rising edge | slow, -40 C | figures | 55.8 ns | 602 s |
| final, from the second rising edge | fast, 125 C | figures | 43.5 ns | 491 s |

The fixed table would have run 65.3 ns at every corner and temperature. On the waveforms of the
0.5 ns start runs at slow, -40 C and fast, 125 C, the window from the second rising edge moved fmax
by 0.05 %, left fmin unchanged and moved the overlap by 0.1 and 0.2 points. A start at
0.25 ns alone was not enough, because at tt and 125 C it still took in the short first cycle and
moved band 0 by 0.33 %.

The strike sensor's `trip` output stays high until 0.65 to 0.92 ns after the held start in every
band, so `trip_clean_max_v` reads the sensor's own start (0.69 to 0.74 V) with either window and
says nothing about clean operation.
