# Top band just slow of 4.0 GHz at the search point at slow

The model bench at slow (schematic characterisation, after the strike sensor's window was added)
printed `band search fails for N = 16: calibration fails: band 15 is slow of 4.0000 GHz at the search
point`. With that run's fit, band 15 gives 3.987 GHz at the search point (0.299 V) and 4.454 GHz at
0.5 V, so it is 0.33 % short of 4.0 GHz where the search judges it. The model bench then took the
lock point that the search cannot find (band 14 at 0.403 V) for its own rows.

The cause is the sensor's 1.5 fF coupling capacitors, which load every ring node by about 1.8 fF at
slow (9 % of the node). Before them the 4.0 GHz lock point sat in band 13 at slow.

Two things disagree here. `isetwin.characterise.search_band` treats band 15 slow at the search
point as a failed calibration, while the RTL ends its search on band 15, closes the loop and reports
an error only if the loop does not lock. The logic bench with the same fit files settles at slow on
band 15 for both loops and passes every case. The whole-IP benches find band 15 at about 0.305 V
at slow on their own.

The fix is to give the ring back its speed at slow, so that band 15 clears 4.0 GHz at the search
point with margin (for example by taking the sensor's share out of the fixed load in the
delaycell), and to make `search_band` follow the RTL's rule. Both move the jitter, range, strike and
lock rows, so they need a full sign-off run.
