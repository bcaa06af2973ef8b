# Lock bench: the model's ring strike was twice the transistors'

A 0.3 fC strike on ring node r1p of the locked loop, timed on the node's falling mid-swing crossing,
moved the divided edge by -1.46, -2.19 and -1.45 ps at tt, slow and fast (lock bench, sign-off run,
schematic, against a clean run from the same start). The model gave -2.58, -3.73 and -1.99 ps, so
ring_strike_error_pct read 43.5, 41.3 and 30.1 % against 20 %.

## Which swing the model must use

The model takes the ring's phase step as phi = Γmax Q / qmax, the impulse sensitivity's peak times the
charge over the charge that moves the oscillator's state through its whole swing. Γmax = π/(N η) is the
sensitivity of a ring whose edges take about a stage delay, written for the voltage that each stage
switches on. In this ring that voltage is the difference of a pair (r1p - r1n): the delay cell is a
differential pair on a tail, and its output moves when the input pair crosses.

The fit measures both factors on single nodes. Vswing is the peak-to-peak swing of r0p alone. Cnode
comes from the ring's frequency with 1 fF added from every node to ground (f C held constant), so it is
the capacitance one node presents while its partner moves the opposite way. A charge Q on r1p can be
split into a differential part (+Q/2 on r1p, -Q/2 on r1n) and a common part (+Q/2 on both). The
differential part moves the pair's difference by Q/Cnode, and the stage rejects the common part. The
difference swings 2 Vswing, because the two nodes swing in opposite directions. So for this ring

    phi = Γmax Q / (2 Vswing Cnode)

and the model had used half of that denominator. The same follows from the edge itself: with the two
nodes ramping at slope s in opposite directions, the difference crosses zero at 2s, so a step of Q/Cnode
on one node moves the crossing by Q/(2 s Cnode), half of what a single-ended view of the node gives.

`isetwin.model.ring_strike_phase` now divides by 2 Vswing Cnode. Its test builds two opposite ramps,
takes the charge off one of them before the crossing, and checks the model's phase against the shift of
the crossing with Γmax = ω tr for that waveform.

## Check against the transistors

The model is linear in so small a kick, so the sign-off run's own waveforms give the new figures without
another run (lock bench, schematic, displacement at the first three divided edges after the strike).

| corner | transistors (ps) | model before (ps) | model now (ps) | error before | error now |
|---|---|---|---|---|---|
| tt | -1.46, -1.33, -1.10 | -2.58, -2.17, -1.71 | -1.29, -1.09, -0.85 | 43.5 % | 19.1 % |
| slow | -2.19, -2.03, -1.80 | -3.73, -3.39, -2.94 | -1.87, -1.70, -1.47 | 41.3 % | 18.1 % |
| fast | -1.45, -0.93, -0.56 | -1.99, -1.55, -1.14 | -0.99, -0.78, -0.57 | 30.1 % | 46.0 % |

At tt and slow the transistors now lie 13 to 22 % above the model on every edge. At fast they move
further at the first edge and come back faster than the loop alone would bring them, so the difference
is not a scale error that a different Γmax would remove. Expressed as an effective sensitivity of this
15 ps strike, the transistors show Γ = 0.99, 1.02 and 1.27 against the model's 0.87 (differential
normalisation). The jitter bench's short kicks on r0p at slow gave a peak of 1.38 on the same scale, so
Γmax = π/(N η) with η = 0.9 is on the low side for this ring, whose node ramps take about twice a stage
delay. The model's Γmax is left as it is, because neither figure accounts for the fast corner's shape.

The row therefore still fails at fast and passes with little margin at tt and slow. What moves the
first edge at fast beyond the phase step, and then decays within two reference cycles, has not been
found yet.
