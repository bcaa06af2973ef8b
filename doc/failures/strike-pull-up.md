# Pull-up ring strikes leave every detector silent

A 5 fC strike that pushed ring node r1p of loop A up, at the impulse sensitivity's peak (2.161 ns) or at its null (2.224 ns), set no flag at all (switchover bench, slow, schematic, after the selector with both-edge retiming was merged). r1p went to 0.80 and 0.82 V against a 0.665 V supply, yet ckf_a, upw_a and dnw_a stayed low for the 2 ns that followed, and the output stayed on loop A. The same charge pulling r1p down at the peak set ckf_a and handed the output to loop B after 2.02 periods. The sign-off run showed the same at tt and fast, so strike_switch read 8 periods (the run's length) at every corner.

The strike sensor only tripped on a node driven below its swing. A node pushed above its swing is outside the swing as well, and the sensor must catch it.

## What a pull-up strike leaves to detect

The fit files give a node swing of 0.33 / 0.28 / 0.35 V and a node capacitance of 12.1 / 9.9 / 14.9 fF (tt / slow / fast). A 5 fC strike therefore moves a node by 0.34 to 0.50 V, more than its whole swing, and 0.3 fC moves it by 20 to 30 mV.

At 4.0 GHz the high node does not settle at vdd. In the sign-off run r1p peaked at 0.660 / 0.599 / 0.704 V, 40 to 65 mV below the supply, and a 5 fC pull-up lifted it to 0.79 to 0.85 V. At fast, struck at the peak, it reached only 54 mV above vdd. A detector that compares a node with vdd would need its threshold between about vdd + 15 mV (a 0.3 fC strike on a node that sits near vdd at 2.5 GHz) and vdd + 54 mV, which one device with a 15 mV threshold sigma cannot hold.

The pair's common mode is a better signal. The symmetric loads hold (r1p + r1n)/2 within 14 mV peak to peak at slow and 22 mV at fast in clean operation, because one node's fall is the other's rise. A 5 fC pull-up lifts it by 65 to 120 mV for about 40 ps at every timing, and 0.3 fC by under 10 mV. Its level follows corner and vctrl (0.455 / 0.49 / 0.52 V), so the reference must come from the ring itself. The mean over all four pairs serves, because the pairs' ripple at twice the ring frequency is a quarter period apart and cancels.

## Design

Each pair's common mode m is taken through two 100 kohm resistors, with 1.5 fF across each so that m follows the strike's edge at once. Each m feeds two 1 Mohm stars. The centre of the first (mref) is lifted towards vdd by 1.9 Mohm, which puts it about 25 mV above the ring's mean. The centre of the second (mlow) is pulled towards vss by 6.5 Mohm, about 20 mV below the mean. Each pair therefore has a window around its own clean common mode, and a strike of either polarity leaves it.

The upper comparator is an nmos on m against a pmos mirror of an nmos on mref, shared by the four pairs, and a skewed inverter (x) behind it. The lower comparator puts m on the diode side of its own mirror and mlow on the output side, so its output also falls when m leaves the window, and another skewed inverter (y) follows. Both inverters pull the pair's e node low, where the both-low gate's inverter already drives it, so the nand4, trip and the loop's interface are unchanged. The both-low gate still catches a node driven far below its swing, a few ps sooner than the window.

The lower mirror is slower than the upper one, because its diode node moves with m. Its inverter is therefore skewed to about 0.41 V (3 lvt pmos fins against 1 rvt nmos fin), against 0.37 to 0.39 V for the upper one. In clean operation at fast the lower comparator's output stayed at or above 0.43 V (band 4 at 2.48 GHz and band 15 at 3.97 GHz) and its inverter's output below 90 mV, which is the narrowest margin of the sensor.

## Sizing on the old ring

The first sizing took five steps on a deck of one ring with its sensor, delay line and clock detector at tt (one run a strike, from the same operating point). A pmos mirror of one lvt fin starved the reference branch and the comparator tripped in clean operation. With a 4-fin slvt mirror and 40 nm inputs it was quiet but took 68 to 80 ps from strike to flag, against 41 to 45 ps for a pull-down. Capacitors of 0.4 fF across the resistors and a stronger inverter brought it to 48 to 57 ps at tt. At fast the first threshold (mref 44 mV above the mean) left only 3 to 5 mV of overdrive at the timings just after the peak, so the lift was cut to about 35 mV.

## The doubled ring

The ring stage was doubled in current and node capacitance for the jitter row. Its node charge Vswing*Cnode is now 7.9 / 5.5 / 11.3 fC (tt / slow / fast) against 4.0 / 2.8 / 5.3 fC before. On that ring the switchover bench (schematic) handed every strike over at slow (strike_switch 2.65 periods) but no strike at fast set a flag (8 periods, the run's length).

We ran attempt 3 at fast on a short deck: the detector bench's ring, sensor, delay line and clock detector, with 16 pulses of 5 fC (15 ps wide) on r1p, 281.25 ps apart so that each lands about 1/8 period later in the ring's phase. The sensor's nodes were saved. A pull-up lifted the pair's common mode by 60 to 80 mV, but m rose by only 38 to 53 mV, because 0.4 fF across each resistor is small against the gate and wire load on m. The comparator needs m a few mV above mref before its output falls within the pulse, so only 9 of the 16 pull-ups flagged. A pull-down no longer leaves both nodes low (d stayed below 0.17 V), and the comparator looks only upwards, so a pull-down was seen only where the flag came from the both-low gate.

## Attempts

| attempt | sensor | bench, corner (schematic) | figure |
|---|---|---|---|
| 1 | ratioed gate per pair, trips when both nodes are low | switchover, tt / slow / fast (sign-off run) | strike_switch 8 periods, pull-up strikes unflagged |
| 1 | as above | ring deck, tt, 16 pull-up strikes in one run | none flagged (the strikes' own phase steps kept them within the first 5/16 of the period) |
| 2 | attempt 1 plus the common-mode comparators, joined to the both-low path by a nor per pair | ring deck, tt / slow / fast, 16 pull-up timings | all flagged, 37 to 62 ps from strike to ckf |
| 2 | as above | switchover, slow / tt / fast | strike_switch 2.91 / 2.46 / 8 periods; at fast the pull-down at the null set no flag |
| 2 | as above | detector, slow / tt / fast | strike_down_missed 0 / 0 / 2 |
| 3 | common-mode comparators pull e down directly, lvt pulldown in the pair's inverter | detector, tt / slow / fast | every strike caught, up to 50 / 57 / 47 ps (pull-up) and 42 / 45 / 56 ps (pull-down) |
| 3 | as above | switchover, slow / tt / fast, with the r1n case | strike_switch 2.91 / 2.46 / 2.33 periods, every strike handed over |
| 4 | attempt 3 on the doubled ring | short deck (16 timings), fast | 9 of 16 pull-ups flagged, m 38 to 53 mV up for a 60 to 80 mV lift; d below 0.17 V for every pull-down |
| 5 | lower comparator on mlow (35 mV below the mean), 1 fF across each resistor | short deck, fast | pull-up 8 of 16, pull-down 7 of 16 |
| 6 | 1.5 fF, mref 25 mV above and mlow 25 mV below the mean | short deck, fast | pull-up 16 of 16 within 38 ps, pull-down 14 of 16 |
| 7 | lower inverter skewed to about 0.41 V | short deck, fast | pull-down 15 of 16 (one at 86 ps), 0.3 fC pull-downs quiet |
| 8 | mlow 20 mV below the mean | short deck, fast | pull-down 16 of 16 within 46 ps, clean band 4 at 2.5 GHz quiet |
| 8 | as above | short deck, fast, 0.3 fC pull-ups and clean band 15 at 3.97 GHz | quiet, upper comparator output at least 0.41 V, lower at least 0.43 V |
| 8 | as above | short deck, slow (ring at 3.6 GHz, so the 16 strikes fell within a twentieth of a period) | 16 of 16 pull-ups within 42 ps and 16 of 16 pull-downs within 34 ps, quiet before the strikes |
| 8 | as above | short deck, fast 0.3 fC pull-downs and slow clean band 1 at vctrl 0.5 V (2.42 GHz) | quiet |
| 8 | as above | switchover, fast / slow / tt | strike_switch 2.33 / 2.65 / 2.46 periods, strike_half_min 47.1 / 46.8 / 48.8 %, strike_half_max 50.4 / 53.1 / 51.2 %, every strike handed over |

Attempt 2 lost the pull-down at the null at fast because the nor's series pmos and its drain load slowed e. The both-low gate's pulse on d is short and barely 0.1 V over the inverter's threshold there (0.44 to 0.47 V against 0.36 V, already in attempt 1), so any load on d or e costs it. Attempt 3 keeps d's load as it was, drives e from the comparator with an nmos alone, and lowers the inverter's threshold to about 0.30 V with an lvt pulldown. d stays below 0.16 V in clean operation at fast.

On the switchover bench with the window (schematic), every one of the five strikes hands over at fast, slow and tt. At fast the strike that pushes r1p up at the peak hands over in 1.36 periods and the others in 2.08 to 2.33. The flip rows moved by at most 0.02 periods (flip_switch 2.68 periods at fast and 3.06 at slow, against 2.67 and 3.05 before the window), and the slow flip stays a miss of its own. At tt flip_switch reads 2.83 periods and the lock is in band 14 at 0.362 V. The bench's run took 808 / 744 / 692 s of CPU (fast / slow / tt) after a setup of 267 / 230 / 202 s.

## The low node pushed up

Pushing r1n up at r1p's null closes the pair's gap as pulling r1p down does, so it steps the ring's phase as much. It is caught by the common-mode path, which is a few ps slower. On the ring deck at slow it flagged 4 to 5 ps later than the pull-down at the same timing and stepped the phase 3 to 4 ps further. The switchover bench therefore runs it as a fifth strike (strike_null_up_r1n). At slow it hands over in 2.91 periods, as the pull-down at the null does, and leaves a 33.5 % half-period against 35.9 % for that pull-down. At tt and fast it hands over in 1.74 and 2.08 periods, as that pull-down does.

## Side effects

The window's capacitors load each ring node with 1.5 fF (1.2 fF at fast, 1.8 fF at slow after cscale), about 4 % of the node capacitance at fast and 9 % at slow, because the pair's common-mode node hardly moves with the differential swing. The loop's ring therefore slows. On the switchover bench the 4.0 GHz lock moved from band 13 at 0.418 V to band 14 at 0.363 V at fast, and from band 13 at 0.388 V to band 15 at 0.305 V at slow. The vco bench and the fit files have not been rerun with the window, and they must be before the range rows are read. Not yet run with the window: the detector bench at any corner, the short deck at tt, and its 0.3 fC strikes and band 15 at slow. The paragraphs below describe the sensor of attempt 3 on the old ring.

On the ring deck every clean run stayed quiet at 2.5 and 4.0 GHz in the lowest and highest band that reach them, at every corner, and the comparator's input stayed at least 25 mV below mref (17 mV below its trip point). 0.3 fC strikes of either polarity left m at least 24 mV below mref at fast and set no flag.

The vco bench gives a range of 1.92 to 4.89 / 2.08 to 4.62 / 1.75 to 4.96 GHz and a band overlap of 65.4 / 59.7 / 65.5 % (tt / slow / fast), against 1.91 to 4.98 / 2.09 to 4.78 / 1.73 to 5.00 GHz before. The resistors and capacitors change the ring's frequency by -1.3 % at tt, -2.6 % at slow and -0.1 % at fast at a fixed vctrl, because the ideal parts scale with the corner. The delay line does not carry them, so its delay falls short of the ring's period by the same share (about 3 ps at tt). The committed fit files predate the change.

## Detector bench in the sign-off run

The committed detector bench (one ring, nominal sample, schematic) with the window gave every strike
flagged at tt and slow, but missed 4 of 16 pull-downs and 1 of 16 pull-ups at fast, and the slowest
pull-down flag took 94 ps at tt and 121 ps at fast. The short deck used for the sizing struck a ring
running at a different point of its band, which is not the bench's. The five strikes of the switchover
bench all hand over at every corner, but the window needs more overdrive at fast before the strike
row holds at every timing. Not mended yet; detector_catch stays open with these figures.
