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

The lock bench was then run again with the new model (lock run at 3 ps, strike runs at 2 ps, both
described in the note on the maximum time step), which gave these figures.

| corner | ring_strike_ps | ring_strike_model_ps | ring_strike_error_pct | filter_strike_error_pct |
|---|---|---|---|---|
| tt | -1.66 | -1.29 | 28.7 % | 12.3 % |
| slow | -2.17 | -1.87 | 17.2 % | 17.0 % |
| fast | -1.43 | -0.99 | 43.5 % | 2.6 % |

At tt the transistors moved 0.2 ps further than in the sign-off run, although both strike runs used a
2 ps step and the same timing rule. The two runs start from different locked states (mean error -6.5 ps
against -5.2 ps), and we have not found which difference moves the figure by 13 %. At slow the two runs
agree within 2 %. A row judged within a few percent of its limit on one strike timing is therefore not a
firm pass or miss.

The strike runs' step matters as well. Run again from one locked state at tt, the ring strike gave
-1.54 ps at 1 ps, -1.66 ps at 2 ps and -1.14 ps at 3 ps, so ring_strike_error_pct would read 19.4 % at
1 ps against 28.6 % at 2 ps. The bench's strike runs use 2 ps, whose edges lie within 0.2 ps of 1 ps,
but on a displacement of 1.5 ps that is 8 %.

At tt and slow the transistors now lie 13 to 22 % above the model on every edge. The ring clock itself
shows the same: its edges step by -1.54, -2.19 and -1.37 ps within a period of the strike (tt, slow,
fast), against -1.29, -1.87 and -0.99 ps from the model, and then stay put until the next reference
edge. On this scale the strike's effective sensitivity is 1.02 to 1.21, against the model's
Γmax = π/(N η) = 0.87 with η = 0.9. The jitter bench's short kicks on r0p at slow peaked at 1.38 on the
same scale. η = 0.9 is on the low side for this ring, whose node ramps take about twice a stage delay,
but we leave Γmax as it is, because no analysis here gives a better value that holds at every corner.

At fast a second difference follows. From the first divided edge after the strike to the next, the
transistors' loop takes out 36 % of the displacement and the model 22 %, while at tt and slow the
transistors take out 9 and 7 % against the model's 16 and 9 %. The 0.2 ns lock step does not show it
(model agreement 3.3 % at fast), so it belongs to errors of a picosecond or two. We have not found its
cause. It lies outside the strike's normalisation, and together with the low Γmax it keeps the row
failing at fast.
