# ISETWIN

ISETWIN is a radiation-tolerant clock for one tile of a many-tile processor. Two identical
charge-pump PLLs lock to one 250 MHz reference and run at 2.5 to 4.0 GHz on ASAP7 at 0.7 V.
Each loop watches its own output with a clock detector and a strike sensor on every ring node,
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
          handover retimed on both edges of the healthy clock -> sel, pol
clkmux (A, /A, B, /B) -> outbuf -> clk_out (50 fF)        divmux -> clk_ctrl -> isetwin_ctrl
```

## Results

Figures from the schematic name the bench and corner that gave them (tt / slow / fast). The model
rows come from the phase-domain model with its parameters measured on the schematic at the same
corner. Every row that is not met stands in `signoff/pending` with its reason.

RESULTS_TABLE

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
