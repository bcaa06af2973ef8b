# Pull-up ring strikes leave every detector silent

A 5 fC strike that pushes ring node r1p of loop A up, at the impulse sensitivity's peak (2.161 ns) or at its null (2.224 ns), set no flag at all (switchover bench, slow, schematic, after the selector with both-edge retiming was merged). r1p went to 0.80 and 0.82 V against a 0.665 V supply, yet ckf_a, upw_a and dnw_a stayed low for the 2 ns that followed, and the output stayed on loop A. The same charge pulling r1p down at the peak set ckf_a and handed the output to loop B after 2.02 periods.

The strike sensor only trips on a node driven below its swing. A node pushed above its swing, up to 0.15 V over the supply, is outside the swing as well, and the sensor must catch it. The switchover bench keeps both polarities at both timings, so strike_switch reads 8 periods (no handover in the run) until the sensor is mended.
