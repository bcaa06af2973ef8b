# Strike sensor trips in clean lock under mismatch

The strike sensor's window on each pair's common mode sits about 25 mV above and 20 mV below the ring's own mean, 12 to 16 mV outside the common mode's clean range at fast (comments of `cells/strike.sp`). That room is inside the offset spread of its comparators once every device carries the specification's 15 mV threshold sigma.

## Case

One loop's ring at its 4.0 GHz lock point (band 13, N = 16, Vctrl from the ring's tuning curve at the corner), every ring node with its loop's own loads and the clock outputs with the selector's and clkmux's inputs, no strike, 6 ns. The strike cell carried an independent threshold offset on every device. This ran as a one-loop deck outside the committed benches (schematic), so its figures are not reproduced by the detector bench.

| sigma | tt | slow | fast |
|---|---|---|---|
| 15 mV | trip high all run on 12 of 12 samples | 6 of 6 | 6 of 6 |
| 5 mV | 3 of 3 samples trip | | |

The nominal cell, and the same copy with every offset zero, stayed quiet.

## Effect

A tripped sensor raises ckf, which mutes the selected loop and hands the tile over. With both loops tripped the selector takes the reference as lost, holds both pumps and freezes. That breaks the row "no switchover in any strike-free lock run (transistors)". The detector bench runs one nominal sample, so it stays quiet. The review predicted this fault (K4, in the design review's section "Review of the calibrated loop at its hardest cases").

## Fix

Not mended. The window needs several sigma of room over the comparators' offset, or its offset trimmed or auto-zeroed in clean lock, and the catch of a 5 fC strike at every timing must hold with that room. `isetwin:spec:detector_quiet` stays in `signoff/pending` until the 20-seed bench is built and met.
