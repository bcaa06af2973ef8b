# Mux bench start at fast with the mute gates

With the mute gates in the selector, the mux bench at fast stopped at 43 ps with "timestep too small" at an internal node of the kit inverter that drives clk_a (schematic, 2 ps maximum step). The bench powers up from zero with `uic`, because its operating point does not converge. The old cells with the old deck started cleanly, and the new cells failed with the old deck as well. Taking out the mute NAND gates alone let the run start, and neither the clkmux keepers, the 68 kohm stage nor initial conditions on the mute and hold nets changed the failure. A 1 ps step also started cleanly.

The supply in the mux bench now ramps up in 20 ps instead of stepping. That start runs at tt, slow and fast. A 200 ps ramp stopped at 180 ps in the same way, so the start remains sensitive, and a later change to the selector should be checked at fast first.
