# Output buffer edges over corners

The first output buffer had a 12-fin nmos and a 16-fin pmos (lvt) in its last stage. Into the 50 fF tile load it gave 72 ps rising and 75 ps falling edges at tt (outbuf bench, schematic, 10 to 90 %), far above the 40 ps budget. We had taken an ASAP7 fin to be stronger than it is, and it works out near 10 kohm a fin for this edge.

The last stage is now 28 fins of nmos and 36 of pmos in slvt, driven by an 8/10-fin slvt inverter. The outbuf bench gives these figures from the schematic:

| corner | rise_ps | fall_ps | duty_pct |
|---|---|---|---|
| tt | 29.2 | 29.9 | 50.07 |
| slow | 43.4 | 41.1 | 49.81 |
| fast | 20.7 | 22.5 | 50.14 |

The budget of 20 to 40 ps cannot be met at every corner by sizing alone. Drive strength changes by a factor of about 2.1 between fast and slow, and the window only allows 2.0. Lvt and rvt output stages spread more than slvt (rvt 28/36 fins gave 55 ps at slow and 24 ps at fast, outbuf bench, schematic). We kept the fast corner inside the window, so the slow corner stays about 3 ps above 40 ps. This is still open.
