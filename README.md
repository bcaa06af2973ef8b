# ISETWIN

ISETWIN is a radiation-tolerant clock for one tile of a many-tile processor. Two identical
charge-pump PLLs lock to one 250 MHz reference and run at 2.5 to 4.0 GHz on ASAP7 at 0.7 V.
Each loop watches its own output with a clock detector and a strike sensor on every ring pair,
and its own PFD with a pulse detector. A selector hands the tile's clock to the healthy loop
within three output periods, retimed on both edges of the healthy clock, with every half-period
after the one that the fault lands in between 40 % and 100 % of the period. Through that one the
tile holds its level until the healthy loop's first edge. When every armed loop faults at once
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
| band set, lowest frequency, at -40 and 125 °C | at most 2.5 GHz | 1.89, 2.35 GHz | 1.78, 2.23 GHz | 1.89, 2.34 GHz | vco |
| band set, highest frequency, at -40 and 125 °C | at least 4.0 GHz | 4.97, 5.61 GHz | 4.34, 4.87 GHz | 5.35, 6.05 GHz | vco |
| adjacent band overlap, at -40 and 125 °C | at least 10 % | 71.5, 64.6 % | 74.5, 62.2 % | 66.4, 59.6 % | vco |
| unity-gain bandwidth over N, least and greatest | 5 to 15 MHz | 8.01, 9.06 MHz | 6.52, 6.80 MHz | 10.10, 10.73 MHz | model (model) |
| phase margin | at least 55° | 65.7° | 67.2° | 64.1° | model (model) |
| 2.5 to 4.0 GHz change, search included | at most 2 µs | 0.94 µs | 1.15 µs | 0.88 µs | model (model) |
| jitter at 4.0 GHz, 1 to 125 MHz | at most 5 ps | | 4.47 ps | | model (estimate) |
| lock from 0.2 ns, worst of the last 10 cycles | at most 50 ps | 12.5 ps | 9.8 ps | 2.4 ps | lock |
| lock, drift between groups of 5 cycles | at most 5 ps | 2.3 ps | 1.5 ps | 0.6 ps | lock |
| model against transistors through the lock | at most 20 % | 3.5 % | 5.7 % | 3.0 % | lock |
| 5 fC ring strike, periods to the healthy loop | at most 3 | 2.59 | 2.82 | 1.93 | switchover |
| 5 fC ring strike, half-periods after its own | 40 to 100 % | 46.2 to 50.5 % | 47.4 to 50.2 % | 49.6 to 50.6 % | switchover |
| flipped PFD flop, periods to the healthy loop, at the flip deck's worst phases | at most 3 | 1.71 | 2.48 | 1.58 | switchover |
| flipped PFD flop, half-periods after it | 40 to 100 % | 48.1 to 51.7 % | 47.5 to 53.4 % | 48.6 to 51.3 % | switchover |
| count errors, wrong-sign cycles, switchovers and flags | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | cycles |
| power at 4.0 GHz | at most 40 mW | 8.73 mW | | | cycles |
| half-periods through a handover, coarse sweep on the loops' own clocks | 40 to 100 % | 44.5 to 97.6 % | 43.6 to 97.5 % | 43.0 to 98.2 % | mux |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic (RTL) |
| static phase error (stretch) | at most 10 ps | 0.2 ps | 3.1 ps | 1.4 ps | cycles |
| reference spur (stretch) | at most -35 dBc | -68.4 dBc | -64.8 dBc | -71.0 dBc | cycles |
| reference loss, detectors under mismatch, logic flow | | not built | | | |

Every figure is from the sign-off run of `signoff/isetwin.toml` at the nominal wire load on a
clean clone; bold marks a row that is not met.
The range rows are judged at -40 and 125 °C at every corner. The switchover runs start both loops
at the phase they take when locked to one reference, and the worst flip phase runs again with loop B
at the loops' static phase spread either way. The flip runs go at the worst phases of the flip deck
(`make flip`), which sweeps eight phases in half a period, both PFD flops and both directions. The
pulse detector times only the unmatched part of a pulse, so the chain from a flip to the request
at the healthy side is 212.9 ps at slow (flip deck). Each complement input of clkmux passes two
4-fin inverters, sized with the real clock detector on each loop's clock. The mux bench's paths
deck then puts the four input paths within 2.4 ps of each other and the tile's high time within
0.9 ps of T/2 at every corner. The mux bench replays the corner's own ring through each loop's d2s
and clock detector. Its close-ups run outside the sign-off run (`make mux-close`), and near unlike
edges from pol = 1 at slow one still holds the output for 100.5 % of the period, because the
selector's sample latch resolves an old edge 7 to 13 ps later near unlike edges than near like
ones (mux bench close-ups at slow, schematic, `doc/failures/selector-sample-lag-direction.md`). The cycles run at fast goes at 2 ps,
because at 3 ps its start stalls. The detector bench (one ring at 4.0 GHz, 16 strike timings in
each sign in one shared transient, one nominal sample) catches every 5 fC strike at every corner,
and its rows wait for the 20 mismatch seeds. The runs with wire loads doubled, the crossed corners
and the mismatch seeds are not built as benches yet. Two decks outside the benches (schematic) show
that the strike sensor trips in clean lock under the specification's threshold mismatch and that
band 0 stays above 2.5 GHz with slow devices and R and C 20 % low. Both fail and are not mended
(`doc/failures/strike-sensor-mismatch.md`, `doc/failures/ring-band-crossed-passives.md`).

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

`make test` takes about three minutes, and `.ci/run` runs it beside the sign-off run. `make signoff` runs every bench at tt, slow and fast and took
85 minutes on 8 cores (586 CPU minutes) in the last clean-clone run, against the 45 minutes and
300 CPU minutes asked of it (`ci-time` in `signoff/pending`); its report lands in `build/signoff/isetwin/report.json`. `signoff` judges
every row of the specification from the benches' printed figures. Its last line is the verdict,
and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending` with its reason.

While designing, one bench runs at one corner with `make sim-lock CORNER=tt` (any bench name in
place of `lock`). Longer jobs are make targets whose results are recorded in the datasheet:
`make blocks CORNER=...` (pump, PFD, divider, output buffer and the behavioural lock),
`make flip CORNER=...` (the flip deck's sweep), `make mux-close CORNER=...` (the mux bench with its
close-ups),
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
