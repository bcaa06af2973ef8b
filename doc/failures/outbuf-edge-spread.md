# Output buffer edges over the corners

The output buffer's last stage, 28 fins of nmos and 36 of pmos in slvt, gave 29 to 30 ps edges at tt but 43.4 ps at slow and 20.7 ps at fast into the 50 fF tile load (outbuf bench, schematic). The drive of a bare slvt stage changes about 2.1 times between those corners, and the 20 to 40 ps window allows only 2.0, so no size fits.

The output stage's gate is now driven through an ideal 2.7 kohm resistor. Part of each output edge then follows the RC ramp on the gate, whose resistor spreads only 0.8 to 1.2, and the ratio falls to about 1.8. A 12/15-fin predriver into 60 fins of nmos and 80 of pmos gives 26.6 to 37.0 ps at 2.5 kohm and 22.5 to 39.7 ps at 3 kohm (a scratch deck with the outbuf bench's stimulus, schematic), so 2.7 kohm sits between them. The outbuf bench (schematic) then gives these figures:

| corner | rise_ps | fall_ps | duty_pct |
|---|---|---|---|
| tt | 27.2 | 27.4 | 50.28 |
| slow | 36.8 | 36.8 | 50.62 |
| fast | 21.2 | 21.6 | 50.16 |

The larger input of the buffer (27 fins against 18) is driven by clkmux's output inverter, which was resized with it.
