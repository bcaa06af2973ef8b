# vco bench operating point ending in nan

After the delay line in the vco bench was cut to its first stages, the run for band 15 at vctrl 0.5 V at tt stopped with "Transient op failed, timestep too small" and every node at nan (vco bench, tt, schematic). The ngspice log also warned of a singular matrix at an internal node of a load device in every run, which gmin stepping had been covering until then. The same failure met a plain op of the ring with the whole delay line at tt.

The vco bench now sets rshunt to 1e14 ohm, which gives every node a DC path to ground without a measurable load. The failing band and vctrl pair then starts and oscillates, and the tt figures are unchanged in the fourth digit (fmin 1.496 GHz, fmax 5.742 GHz, vco bench, tt, schematic).
