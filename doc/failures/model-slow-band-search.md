# Band search cannot reach 3.5 and 4.0 GHz at the slow corner

The model bench's characterisation at slow (schematic) measured band 15 at 3.44 GHz at the search point (0.266 V) and 4.05 GHz at the top of the range (0.50 V). Sign-only trials at the search point therefore find every band slow of 3.5 and 4.0 GHz, and the logic's rule reports a calibration failure for N = 14 and N = 16 (the bench prints search_fails = 2 there).

Two things cause it. The ring's top band reaches only 4.05 GHz at slow, well short of the 4.4 GHz the plan asks for, and the preset puts the search point at 0.06 of the range instead of a quarter (see the note on the preset level). Either alone leaves 4.0 GHz out of reach of the search.

So that the bandwidth, margin and jitter of the slow corner can still be read, the bench takes for those N the band whose fitted Vctrl for the target lies nearest mid-range (band 15 at 0.479 V for 4.0 GHz) and says so on stderr. These figures are for a lock point that the search cannot find. The fix is the one in the plan: more of the node capacitance in the bank so band 15 reaches at least 4.4 GHz at slow, and a preset level near a quarter of the range.
