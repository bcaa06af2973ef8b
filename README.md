# ISETWIN

ISETWIN is a radiation-tolerant clock for one tile of a many-tile processor. Two identical
charge-pump PLLs lock to one 250 MHz reference and run at 2.5 to 4.0 GHz on ASAP7 at 0.7 V.
Each loop watches its own output with a clock detector and a strike sensor on every ring pair,
and its own PFD with a pulse detector. A selector hands the tile's clock to the healthy loop
within three output periods, retimed on both edges of the healthy clock, with every half-period
across the handover between 40 % and 100 % of the period. When every armed loop faults at once
the reference is taken as lost, both pumps hold and the selection freezes. The control logic
(isetwin_ctrl, SystemVerilog) runs on the selected loop's divided clock. It searches each loop's
band, locks and arms it, and runs every frequency change as a swap through the spare loop.

The design is pre-layout, on the kit's predictive models, with ideal R and C (±20 % over corners)
and 0.15 fF of wire on every local net.

```
             +------------------------------ loop A ------------------------------------+
ref -refbuf--+-> pfd -up/dn-> pump -> filter -> vcobias -> ring (4 delaycells) -> d2s ---+--> clk_a, /clk_a
             |    ^   |        ^ hold, preset, icp            | vbn, vbp, band  | trip   |
             |    |   +-> pulsedet -> upw, dnw                +-> delayline (8 cells)   |
             |    |                                           clkdet: clk xor clk(t-T) -> ckf
             |    +---- counter (5..8) <- tspc (/2) <-----------------------------------+
             |          ^ restart on a reference edge
             +-> loop B (identical)
selector: armed faults, coincidence window, request latch, hold_a, hold_b, freeze,
          handover retimed on both edges of the healthy clock -> sel, pol, mute_a, mute_b
clkmux (A, /A, B, /B, a muted input held) -> outbuf -> clk_out (50 fF)
divmux -> clk_ctrl -> isetwin_ctrl
```

## Results

Figures from the schematic name the bench and corner that gave them (tt / slow / fast). The model
rows come from the phase-domain model with its parameters measured on the schematic at the same
corner. Every row that is not met stands in `signoff/pending` with its reason.

| row (specification) | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| band set, lowest frequency | at most 2.5 GHz | 1.88 GHz | 2.03 GHz | 1.73 GHz | vco |
| band set, highest frequency | at least 4.0 GHz | 4.77 GHz | 4.45 GHz | 4.89 GHz | vco |
| adjacent band overlap | at least 10 % | 63.6 % | 58.7 % | 62.8 % | vco |
| bandwidth over N, least and greatest | 5 to 15 MHz | 8.21, 8.93 MHz | 6.09, 6.67 MHz | 9.76, 10.59 MHz | model (model) |
| phase margin | at least 55° | 65.8° | 67.3° | 64.2° | model (model) |
| 2.5 to 4.0 GHz change, search included | at most 2 µs | 1.02 µs | 0.82 µs | 0.89 µs | model (model) |
| jitter at 4.0 GHz, 1 to 125 MHz | at most 5 ps | | 4.89 ps | | model (estimate) |
| lock from 0.2 ns, worst of the last 10 cycles | at most 50 ps | 9.1 ps | 14.0 ps | 6.2 ps | lock |
| lock, drift between groups of 5 cycles | at most 5 ps | 2.2 ps | 2.5 ps | 2.3 ps | lock |
| model against transistors through the lock | at most 20 % | 5.2 % | 5.9 % | 4.8 % | lock |
| 5 fC ring strike, periods to the healthy loop | at most 3 | 2.46 | 2.65 | 2.33 | switchover |
| 5 fC ring strike, half-periods after it | 40 to 100 % | 48.8 to 51.2 % | 46.8 to 53.1 % | 47.1 to 50.4 % | switchover |
| flipped PFD flop, periods to the healthy loop, worst of four phases | at most 3 | **3.08** | **3.56** | 2.68 | switchover |
| flipped PFD flop, half-periods after it | 40 to 100 % | 48.0 to 87.8 % | 46.4 to 89.0 % | 49.1 to 87.3 % | switchover |
| count errors, wrong-sign cycles, switchovers | 0, 0, 0 | 0, 0, 0 | 0, **1**, 0 | 0, 0, 0 | cycles |
| power at 4.0 GHz | at most 40 mW | 8.30 mW | | | cycles |
| half-periods through a handover | 40 to 100 % | 45.2 to 98.1 % | 42.0 to 98.2 % | 46.4 to 97.2 % | mux |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic (RTL) |
| static phase error (stretch) | at most 10 ps | 2.5 ps | 5.0 ps | 0.5 ps | cycles |
| reference spur (stretch) | at most -35 dBc | -67.2 dBc | -66.1 dBc | -70.4 dBc | cycles |
| reference loss, detectors under mismatch, logic flow | | not built | | | |

Every figure is from the sign-off run of `signoff/isetwin.toml` at the nominal wire load; bold marks
a figure that misses its limit. The flip row takes the worst of four flip times spread over one
output period. At slow a flipped PFD flop reaches the selector 391 ps after the flip, and the wait
for a sample and then for a rising output edge spreads the figure over a whole period, so it misses
at tt and slow. In the slow cycles run one of 22 judged reference cycles carried pump charge
against its phase error, with the loop sitting at a 5.0 ps static phase error; that row is open too. The
strike rows are met by the switchover bench's five strikes, but the detector bench (one ring, 16
timings in each sign) still misses 4 pull-down and 1 pull-up strikes at fast, so detector_catch stays
open with that figure.
The slow model and lock figures come from reruns of those benches at slow after the benches' copy of
the band search was made to follow the logic's rule (band 15 at 0.305 V); the sign-off run had
stopped there. The runs with wire loads doubled, the crossed corners and the mismatch seeds are not
run yet.

The datasheet (`doc/datasheet.rst`) has the block figures, the CPU time of every bench and the
simulation notes; `doc/design_review.rst` lists every finding of the reviews with the run that
covers it, and `doc/failures/` keeps a short note on each design failure met so far.

## Set-up and commands

The machine needs ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus, Verilator, Yosys, OpenROAD
and `signoff`, the project's sign-off tool. Python packages (numpy, scipy, matplotlib, pytest and
cocotb) install into `build/venv` from the package registry.

```
make signoff     # sign-off of the IP: signoff run signoff/isetwin.toml
make test        # the tests (.ci/run calls this)
```

`make test` takes about a minute. `make signoff` runs every bench at tt, slow and fast and takes
about an hour on 8 cores; its report lands in `build/signoff/isetwin/report.json`. `signoff` judges
every row of the specification from the benches' printed figures. Its last line is the verdict,
and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending` with its reason.

While designing, one bench runs at one corner with `make sim-lock CORNER=tt` (any bench name in
place of `lock`). Longer jobs are make targets whose results are recorded in the datasheet:
`make blocks CORNER=...` (pump, PFD, divider, output buffer and the behavioural lock),
`make fits` (the characterisation at every corner, written to `isetwin/fits/` for the logic bench),
`make logic` (the logic bench alone) and `make plots`.

## Tree

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `loop.sp` and `isetwin.sp` only instantiate them |
| `benches/` | ngspice decks and bench scripts; `model.py` is the model and lock bench, `wholeip.py` builds the cycles and switchover runs, `logic.py` runs the logic bench |
| `rtl/` | isetwin_ctrl and the pump table by N |
| `isetwin/` | characterisation, the phase-domain model, the jitter estimate, the lock run, the logic's loop model and harness, waveform measurements and plots |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | datasheet, control logic, design review, notes of design failures (`doc/failures/`), plots |
| `tests/` | pytest tests; `logic/` holds the cocotb bench and the Icarus reset test, `cases/` inputs written here, `fixtures/` files taken from elsewhere |
| `flow/` | the logic's OpenROAD flow, not built yet |
