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

That left the ring with little speed to spare at slow. The 4.0 GHz lock point sat in the top band,
about 0.305 V, a few percent above the band's low end, with no band above it.

## Fix

The delaycell and the bias now run 9 % more current at the same swing and node capacitance (loads
11 fins, tail 35, pair 18, replica and reference scaled alike), and every band is 9 % faster. In the
model bench at slow band 15 gives 4.351 GHz at the search point (0.299 V) and the logic's rule ends
on band 13, which holds 4.0 GHz at 0.347 V. Band 14 gives 4.104 GHz there, so the target has a whole
band above it. With every wire load doubled the model bench at slow gives 4.318 GHz for band 15 at the
search point and still ends on band 13. The jitter estimate at slow falls from 4.89 to 4.47 ps. The attempt and its figures are in
the note "Ring speed at slow after the strike sensor".
