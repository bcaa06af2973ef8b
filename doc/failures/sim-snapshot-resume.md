# Whole-IP runs continued from an ngspice snapshot

Every switchover fault run repeats the same powered-up start up to 1.7 ns, about 880 of its 2,050
to 2,160 time points at tt. We tried to run that start once, save it with ngspice's `snsave` at
1.69 ns, and continue each fault run from it with `snload` and `resume`. ngspice does not continue
the whole IP from a snapshot, so the bench still runs every fault from the start.

## What was seen

All runs below are the strike_peak_down deck of the switchover bench at tt (schematic), with the
base stopped by `stop when time > 1.69n`, which puts a breakpoint at 1.69 ns.

| run | periods | half-periods (%) | pre-fault period error |
|---|---|---|---|
| whole run, KLU (bench as it is) | 2.59058 | 49.806 to 50.062 | +0.0395 % |
| stopped at 1.69 ns and resumed in the same ngspice, Sparse | 2.59056 | 49.804 to 50.084 | +0.0398 % |
| snapshot at 1.69 ns, resumed in a new ngspice, Sparse | 2.58635 | 49.719 to 49.953 | +0.0423 % |

- With KLU, `snload` ends in a segmentation fault, on the whole IP and on a deck of one ASAP7
  inverter alike. The whole IP costs the same with Sparse (24.3 s against 24.9 s for 0.4 ns, same
  214 points, node voltages within 0.1 µV), so the tries went on with Sparse.
- Stopping and resuming inside one ngspice moves no edge of clk_a, clk_b or clk_out by more than
  0.015 ps. The breakpoint and the solver are therefore harmless.
- After `snload`, the bias nodes jump at the first new point: vbp by +0.47 mV, the vcobias OTA output
  by -0.39 mV, its replica by +0.34 mV, vbn by -0.14 mV and the pump's vref by +0.24 mV. The ring then
  runs about 0.25 % fast, and its edges move 0.62 ps earlier each period. An RC deck resumed from a
  snapshot matched its whole run exactly, and the one-inverter deck matched on every time point but
  differed by up to 0.93 mV. The state that `snsave` keeps does not hold everything the BSIM-CMG
  devices carry from one time point to the next, so the first solve after the load converges to a
  slightly different point. The high-impedance bias nodes keep that error.

The continued run took 121 s of CPU for its 1,252 points, against 178 to 200 s for a whole fault
run, so the idea would have saved about a third of every fault run.

## Fix

None. The switchover and cycles benches run every deck from its own start, and snapshots are not
used. A shorter start would need the faults earlier, which moves the figures (see
`sim-bench-cost.md`).
