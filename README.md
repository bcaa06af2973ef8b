# ISETWIN

ISETWIN is a radiation-tolerant clock for one tile of a many-tile processor. Two identical
charge-pump PLLs lock to one 250 MHz reference and run at 2.5 to 4.0 GHz on ASAP7 at 0.7 V.
Each loop watches its own output with a clock detector and a strike sensor on every ring node,
and its own PFD with a pulse detector. A selector hands the tile's clock to the healthy loop
within three output periods, with every half-period across the handover between 40 % and 100 %
of the period. When both loops fault at once the reference is taken as lost, every pump holds
and the selection stays. The design is pre-layout, on the kit's predictive models, with ideal
R and C, 0.15 fF of wire on every local net and a 15 mV sigma threshold mismatch.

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

RESULTS_TABLE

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
