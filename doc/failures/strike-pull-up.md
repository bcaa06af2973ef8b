# Pull-up ring strikes leave every detector silent

A 5 fC strike that pushed ring node r1p of loop A up, at the impulse sensitivity's peak (2.161 ns) or at its null (2.224 ns), set no flag at all (switchover bench, slow, schematic, after the selector with both-edge retiming was merged). r1p went to 0.80 and 0.82 V against a 0.665 V supply, yet ckf_a, upw_a and dnw_a stayed low for the 2 ns that followed, and the output stayed on loop A. The same charge pulling r1p down at the peak set ckf_a and handed the output to loop B after 2.02 periods. The sign-off run showed the same at tt and fast, so strike_switch read 8 periods (the run's length) at every corner.

The strike sensor only tripped on a node driven below its swing. A node pushed above its swing is outside the swing as well, and the sensor must catch it.

## What a pull-up strike leaves to detect

The fit files give a node swing of 0.33 / 0.28 / 0.35 V and a node capacitance of 12.1 / 9.9 / 14.9 fF (tt / slow / fast). A 5 fC strike therefore moves a node by 0.34 to 0.50 V, more than its whole swing, and 0.3 fC moves it by 20 to 30 mV.

At 4.0 GHz the high node does not settle at vdd. In the sign-off run r1p peaked at 0.660 / 0.599 / 0.704 V, 40 to 65 mV below the supply, and a 5 fC pull-up lifted it to 0.79 to 0.85 V. At fast, struck at the peak, it reached only 54 mV above vdd. A detector that compares a node with vdd would need its threshold between about vdd + 15 mV (a 0.3 fC strike on a node that sits near vdd at 2.5 GHz) and vdd + 54 mV, which a single device with 15 mV threshold sigma cannot hold.

The pair's common mode is a better signal. The symmetric loads hold (r1p + r1n)/2 within 14 mV peak to peak at slow and 22 mV at fast in clean operation, because one node's fall is the other's rise. A 5 fC pull-up lifts it by 65 to 120 mV for about 40 ps at every timing, and 0.3 fC by under 10 mV. Its level follows corner and vctrl (0.455 / 0.49 / 0.52 V), so the reference must come from the ring itself. The mean over all four pairs serves, because the pairs' ripple at twice the ring frequency is a quarter period apart and cancels.

## Attempts

| attempt | sensor | bench, corner | figure |
|---|---|---|---|
| 1 | ratioed gate per pair, trips when both nodes are low | switchover, tt / slow / fast (sign-off run) | strike_switch 8 periods, pull-up strikes unflagged |
| 1 | as above | one ring with sensor, delay line and clock detector, tt, 16 pull-up strikes | none flagged |
| 2 | attempt 1 plus a common-mode comparator per pair against the ring's mean | same ring deck, tt / slow / fast, 16 pull-up timings each | all flagged, 37 to 62 ps from strike to ckf |
| 2 | as above | switchover, slow / tt / fast | strike_switch 2.91 / 2.46 / see below periods |

In attempt 2 each pair's common mode m is taken through two 100 kohm resistors, with 0.4 fF across each so that the strike's edge reaches m at once. The four m nodes feed a 1 Mohm star whose centre is lifted towards vdd by 1.3 Mohm, which puts mref about 35 mV above the mean. A comparator per pair (an nmos on m against a pmos mirror of an nmos on mref) and a skewed inverter trip about 8 mV below mref. A nor of both flags of a pair replaces the inverter ahead of the nand4, so trip and the interface are unchanged.

The sizing took five steps on the ring deck at tt. A pmos mirror of one lvt fin starved the reference branch and the comparator tripped in clean operation. With a 4-fin slvt mirror and 40 nm inputs it was quiet but took 68 to 80 ps from strike to flag, against 41 to 45 ps for a pull-down. The capacitors across the resistors and a stronger inverter and nor brought it to 48 to 57 ps at tt. At fast the first threshold (mref 44 mV above the mean) left only 3 to 5 mV of overdrive at the timings just after the peak, so the lift was cut to about 35 mV.

## Present figures (schematic)

On the ring deck with the present cell every clean run stayed quiet at 2.5 and 4.0 GHz in the lowest and highest band that reach them, at every corner. The comparator's input stayed at least 25 mV below mref, which is 17 mV below its trip point. 0.3 fC strikes of either polarity at 8 timings left m at least 24 mV below mref (fast) and set no flag. The detector bench gives the same per corner (strike_up_missed, strike_down_missed and small_strike_flags all 0).

The resistors and capacitors change the ring's frequency by -1.3 % at tt, -2.6 % at slow and -0.1 % at fast at a fixed vctrl, because the ideal parts scale with the corner. The delay line does not carry them, so its delay falls short of the ring's period by the same share (about 3 ps at tt). The committed fit files predate the change.
