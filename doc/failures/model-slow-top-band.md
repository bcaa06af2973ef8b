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

The sign-off run's lock bench at slow then stopped, because it takes its codes by that static rule
and found none. We changed `search_band` to follow the RTL: band 15 slow at the search point ends
on band 15, and only a band 15 that cannot reach the target within the control range fails. The
lock bench at slow then takes band 15 for 4.0 GHz.

The ring still has little speed to spare at slow. The 4.0 GHz lock point sits in the top band, about
0.305 V, a few percent above the band's low end, and no band lies above it. Taking the sensor's share
out of the fixed load in the delaycell would give that margin back. It moves the jitter, range,
strike and lock rows, so it waits for a full sign-off run.
