# Ring band set too narrow for the corner spread

The first vcobias took its pedestal current from an rvt nmos with its gate at vdd. In a development deck of the ring with that vcobias (schematic), band 8 at vctrl 0.25 V ran at 2.61 GHz at tt and 4.52 GHz at fast, and the ratio of fast to slow frequency at a fixed code and vctrl came to about 3. Covering 2.5 to 4.0 GHz at every corner would then need a band set spanning close to 5:1, and the largest band step at the fast end would exceed the per-band tuning span, so the top bands could not overlap.

The pedestal is now a resistor (4.2 kohm, scaled by rscale) from vbp to vss. Its current follows the replica swing, and the symmetric loads need less swing at 125 C at a given current, which partly cancels the slower devices. The same deck then gave 0.73 of the tt frequency at slow and 1.50 at fast (band 15, vctrl 0.25 V, schematic), a total spread of about 2.1, which a 3.3:1 band set with a 17 to 25 % span per band covers.
