# ISETWIN

ISETWIN is a radiation-tolerant clock for one tile of a many-tile processor. Two identical
charge-pump PLLs lock to one 250 MHz reference and run at 2.5 to 4.0 GHz on ASAP7 at 0.7 V.
Each loop watches its own output with a clock detector and a strike sensor on every ring node,
and its own PFD with a pulse detector. A selector hands the tile's clock to the healthy loop
within three output periods, with every half-period across the handover between 40 % and 100 %
of the period. When both loops fault at once the reference is taken as lost, every pump holds
and the selection stays. The design is pre-layout, on the kit's predictive models, with ideal
R and C (±20 % over corners) and 0.15 fF of wire on every local net. The mismatch runs at 15 mV
sigma are not built yet.

```
             +------------------------------ loop A ----------------------------------+
ref -refbuf--+-> pfd -up/dn-> pump -> filter -> vcobias -> ring (4 delaycells) -> d2s -+--> clk_a, /clk_a
             |    ^   |        ^ off, preset, icp             | vbn, vbp, band  | trip |
             |    |   +-> pulsedet -> upw, dnw                +-> delayline (8 cells) |
             |    |                                           clkdet: clk xor clk(t-T) -> ckf
             |    +---- counter (5..8) <- tspc (/2) <---------------------------------+
             +-> loop B (identical)
selector: armed faults, coincidence window, SR latch, handover retimed on the healthy clock -> sel, pol, hold
clkmux (A, /A, B, /B) -> outbuf -> clk_out (50 fF)        divmux -> clk_ctrl (logic clock)
```

## Results

Every figure is from the schematic (pre-layout, ideal R and C, estimated wire loads) and names the
bench and corner that gave it. The model rows and the logic are not built yet, and every row that is
not met stands in `signoff/pending` with its reason.

| row (specification) | limit | result | bench | corner |
|---|---|---|---|---|
| tuning range, low end | at most 2.5 GHz | 1.50 / 1.08 / 2.30 GHz | vco | tt / slow / fast |
| tuning range, high end | at least 4.0 GHz | 5.74 / 4.09 / 8.62 GHz | vco | tt / slow / fast |
| adjacent band overlap | at least 10 % | 59.2 / 36.9 / 71.8 % | vco | tt / slow / fast |
| lock from 0.2 ns, worst error of the last 10 cycles | at most 50 ps | 18.0 ps | lock | tt |
| lock from 0.2 ns, drift between the last two groups of 5 | at most 5 ps | 2.7 ps | lock | tt |
| lock at every corner | as above | 1888 / 1347 ps, open: slow and fast need their own preset codes | lock | slow / fast |
| 5 fC ring strike, periods to the healthy loop | at most 3 | 2.63 (3.57 / 1.87 with the tt preset) | switchover | tt (slow / fast) |
| 5 fC ring strike, half-periods after it | 40 to 100 % | 40.3 to 67.8 % (52.3 to 91.1 / 25.3 to 45.5 %) | switchover | tt (slow / fast) |
| flipped PFD flop, periods to the healthy loop | at most 3 | 2.63 (3.29 / 2.44) | switchover | tt (slow / fast) |
| flipped PFD flop, half-periods after it | 40 to 100 % | 46.5 to 82.8 % (61.9 to 110 / 31.1 to 57.9 %) | switchover | tt (slow / fast) |
| divided cycles that are not N ring cycles | 0 | 0 (slow, fast: not measured with the tt preset) | cycles | tt |
| cycles whose pump charge has the wrong sign | 0 | 0 | cycles | tt |
| switchovers in a strike-free run | 0 | 0 | cycles | tt |
| power, both loops, detectors, muxes, buffer at 4.0 GHz | at most 40 mW | 3.16 mW | cycles | tt |
| half-periods through a handover over phase offsets | 40 to 100 % | 48.1 to 91.5 / 46.0 to 94.1 / 49.7 to 90.2 % | mux | tt / slow / fast |
| static phase error (stretch) | at most 10 ps | 0.7 ps | cycles | tt |
| reference spur (stretch) | at most -35 dBc | -60.9 dBc (estimate from the Vctrl ripple) | cycles | tt |
| bandwidth, phase margin, retune time, jitter | | open: the model bench is not built | model | |
| reference loss | | open: needs the logic through d_cosim | refloss | |
| detectors under mismatch | | open: first-cut bench only | detector | |
| logic bench, reset test, flow | | open: the logic is not built | logic, flow | |

Slow and fast runs keep the typical corner's band 13 and Vctrl preset, so their loops do not run at
4.0 GHz and those figures wait for per-corner preset codes. The lock bench runs the loop's core (reference buffer, PFD, pump, filter, bias, ring with its strike
sensors and d2s, both dividers) with the detectors' input loads in place of the disarmed detectors.
The phase-domain model, given the same pump current (20 µA) and KVCO (3.9 GHz/V), follows the
transistor lock within a few picoseconds (`doc/plots/lock_tt.png`). The whole-IP runs start in lock
with both loops at N = 16, band 13 and pump code 15.

## Set-up and commands

The machine must have ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus, Verilator, Yosys,
OpenROAD and `signoff`, the project's sign-off tool. Python packages install into `build/venv`.

```
make signoff     # sign-off of the IP: signoff run signoff/isetwin.toml
make test        # the tests (.ci/run calls this)
```

`signoff` judges every row of the specification from the benches' printed figures. Its last
line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending` with its reason. While designing, one bench runs at
one corner with `make sim-lock CORNER=tt` (any bench name in place of `lock`).

## Tree

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `loop.sp` and `isetwin.sp` only instantiate them |
| `benches/` | ngspice decks and their post scripts; `benches/behavioural/` holds the phase-integrator oscillator for quick loop checks, kept apart from the IP |
| `isetwin/` | the phase-domain model, the waveform measurements and the datasheet plots |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | datasheet, design review, notes of design failures (`doc/failures/`), plots |
| `tests/` | pytest tests; `cases/` holds inputs written here, `fixtures/` files taken from elsewhere, `faults/` planted faults |
| `rtl/`, `flow/` | the control logic and its flow, not built yet |

The block benches (`pump`, `pfd`, `divider`, `outbuf`) are not part of the sign-off run, to keep CI
short. They run through `make blocks CORNER=tt` (or slow, fast), and the datasheet records the figures
they gave at each corner.
