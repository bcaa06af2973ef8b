ISETWIN datasheet
=================

ISETWIN gives one processor tile a 2.5 to 4.0 GHz clock that survives a particle strike. Two identical
charge-pump PLLs lock to one 250 MHz reference. Each watches its own output with a clock detector and
a strike sensor on every ring node, and its own PFD with a pulse detector. When the selected loop
faults, a selector hands the tile's clock to the other loop, retimed on both edges of the healthy
clock, so no half period across the handover is shorter than 40 % of the period. When every armed
loop faults together the reference is taken as lost, both pumps hold and the selection freezes until
the logic thaws it. The control logic, isetwin_ctrl, searches each loop's band, locks and arms it,
and runs frequency changes through the spare loop (``doc/logic.rst``).

Every figure below names the bench and corner that gave it and says whether it comes from the
schematic (pre-layout, ideal R and C, 0.15 fF of wire on every local net) or from the model, whose
parameters are measured on the schematic at the same corner. Nothing is drawn and no figure comes
from an extracted layout.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - R and C
   * - tt
     - typical
     - 0.700 V
     - 25 °C
     - nominal
   * - slow
     - slow
     - 0.665 V
     - 125 °C
     - +20 %
   * - fast
     - fast
     - 0.735 V
     - -40 °C
     - -20 %

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
   * - refin
     - in
     - 250 MHz reference
   * - band_a[3:0], band_b[3:0]
     - in
     - band code of each ring, 15 is the fastest
   * - n_a[1:0], n_b[1:0]
     - in
     - divider code, N = 10, 12, 14, 16 for 00, 01, 10, 11
   * - icp_a[3:0], icp_b[3:0]
     - in
     - pump current, (code + 1) units of 2.4 µA (pump bench, tt)
   * - preset_a, preset_b
     - in
     - hold the pump and tie Vctrl to the search point, 0.45 vdd
   * - restart_a, restart_b
     - in
     - restart the dividers and the PFD on the next reference edge
   * - arm_a, arm_b
     - in
     - the loop is locked and may fault or take over
   * - clr_a, clr_b
     - in
     - clear the sticky detector flags
   * - release_a, release_b, thaw
     - in
     - clear one loop's pump hold, clear the latch freeze
   * - clk_out
     - out
     - tile clock into 50 fF
   * - clk_ctrl
     - out
     - selected loop's divided clock, for the control logic
   * - sel, pol
     - out
     - selected loop (0 is A) and its polarity
   * - hold_a, hold_b, freeze
     - out
     - each pump held, and the selection frozen, after every armed loop faulted
   * - upw_x, dnw_x, ckf_x
     - out
     - sticky flags of each loop's pulse detector and clock detector (ckf includes the strike sensor)

Blocks
------

Device counts are BSIM-CMG transistors, flattened. The whole IP holds 2,354 (796 a loop).
Figures come from each block's own bench at the corners named (schematic).

.. list-table::
   :header-rows: 1
   :widths: 12 8 50 30

   * - block
     - devices
     - design
     - figures (bench, corner)
   * - refbuf
     - 12
     - Two inverters shared, then one two-inverter branch for each loop.
     - skew 0 ps nominal
   * - pfd
     - 46
     - Two static flops with an arming node, reset through a NAND and two inverters.
     - reset pulse 43.9 / 58.7 / 34.7 ps with the pump and pulse detector as loads (model
       bench characterisation, tt / slow / fast)
   * - pump
     - 80
     - A vdd/6 reference across a resistor of the filter's kind sets the unit current, so Icp·R
       holds over the spread. The reference device's drain is held at Vctrl by a second amplifier,
       so every unit copies it over the whole control range. Make-before-break switches and a sink
       matched by an amplifier on the dump node. The DN drive's first stage pulls up as hard as it
       pulls down, so the sink switch lets go with the source switch.
     - code 11: 28.6 / 22.1 to 22.6 / 38.1 µA; worst change from Vctrl 0.25 to 0.5 V
       1.0 / 4.8 / 0.6 %; UP/DN mismatch 0.14 / 2.0 / 0.06 % (pump, tt / slow / fast). Zero-charge
       phase offset of PFD and pump in the loop -0.8 / +0.3 / -0.8 ps at 0.35 V (0.348 V at slow),
       down to -1.2 ps at 0.30 V (offset deck, tt / slow / fast; slow from a 2 ps-step copy of
       the deck)
   * - filter
     - 0
     - R = 10 kΩ, C1 = 12 pF, C2 = 0.3 pF, all ideal and scaled.
     - zero 1.33 MHz, pole 54 MHz at nominal values
   * - vcobias
     - 12
     - A 0.41 kΩ pedestal and a degenerated device on Vctrl set vbp through a copy of the load
       pair. A replica half-cell and an OTA set vbn. The reference and the replica are four ring
       stages wide and the OTA has a 48-fin pair, so their noise on vbn and vbp stays below the
       ring cells' own.
     - ring swing at 4 GHz 0.322 / 0.274 / 0.348 V, set by the replica (vco, tt / slow / fast)
   * - delaycell
     - 17
     - Slvt pair, symmetric loads, a fixed slvt gate capacitor and a 4-bit bank of 420 nm gates
       driven from the band lines on each output. The gate oxide tracks device speed, so the band
       set spans nearly the same range at every corner. The stage runs at twice the plan's node
       capacitance and 2.2 times its tail current, which the jitter row and the top band at slow
       need.
     - Vswing·Cnode 4.3 / 3.1 / 6.0 fC at 4 GHz (vco, tt / slow / fast)
   * - strike
     - 82
     - For each delaycell, a ratioed gate that trips when both outputs are low, and a window on
       the pair's common mode, about 25 mV above and 20 mV below the ring's own mean, taken
       through 100 kΩ resistors with 1.5 fF across each. All are ORed into ``trip``.
     - 5 fC at 16 timings in each sign, all flagged within 58 / 66 / 107 ps; 0.3 fC and clean
       runs quiet (detector, ring at 4.0 GHz in band 13, one nominal sample, tt / slow / fast).
       Under the specification's 15 mV sigma threshold mismatch the common-mode window lies
       inside its comparators' offset spread, so the sensor trips in clean lock on most samples
       and detector_quiet fails (one-loop ring deck outside the detector bench, tt / slow / fast,
       schematic, ``doc/failures/strike-sensor-mismatch.md``). The 20-seed bench is not built.
   * - d2s
     - 22
     - Two mirror-load amplifiers with swapped inputs, restoring inverters and a weak
       cross-coupled pair, both ring outputs loaded as in the loop.
     - duty at 4 GHz 50.05 to 50.26 / 50.12 to 50.32 / 50.05 to 50.28 % (vco, tt / slow / fast)
   * - tspc
     - 15
     - Nine-transistor TSPC toggle with reset.
     - divides up to 6 GHz at slow (divider)
   * - counter
     - 148
     - Four static flops and next-state logic, counting on the falling edge of the TSPC output.
       A flop on the reference samples ``restart`` into ``rstdiv``.
     - counts right for every N up to a 6.0 GHz input at slow, 3.0 GHz at the counter (divider)
   * - delayline
     - 164
     - Eight delaycells on the ring's bias and band, with dummy loads that match the ring's
       strike-sensor load.
     -
   * - clkdet
     - 87
     - Two d2s converters, XOR, one delaycell as a T/8 width filter, sticky flag.
     - clean clock quiet, T/4 step flagged (detector, tt, slow, fast)
   * - pulsedet
     - 72
     - Times only the unmatched part of a pulse (UP and not DN, DN and not UP) against one copy of
       the PFD reset path, so the threshold tracks the reset delay while a locked pulse, whose two
       sides rise within a few ps, never reaches it. A sticky latch on each side.
     - timing copy's delay 33.5 / 45.5 ps (pfd bench, tt / slow; the pfd bench does not start at
       fast). A lone pulse must outlast it by the flag latch's set time, and one 30 ps longer is
       flagged (pfd bench, tt / slow). The copy's delay is 3.0 / 3.8 times the widest armed
       unmatched part (lock, tt / slow)
   * - selector
     - 416
     - Armed faults, a one-stage RC coincidence window, a request latch gated by the freeze, and set-dominant
       latches for hold_a, hold_b and freeze. The handover is sampled after both edges of the
       healthy clock, with the polarity that keeps the output's level. A loop's clock flag raises
       its mute while the other loop is armed and healthy and the latch is not frozen.
     - see the switchover and mux rows below
   * - clkmux
     - 256
     - Tristate 4:1 multiplexer with a keeper. Each input passes a copy of the selector's path from
       the sample to the decode, with the resolve stage's copy split around the sample point's
       inverter so that the tile's high time stays at T/2. Each complement input passes two weak
       inverters first, which match it to the true input's heavier load. The decode takes sel and
       pol on matched true and complement rails. A muted input is held by a clocked keeper inside its matched path, so the tile keeps
       its level until the healthy loop takes over.
     - see the mux rows below
   * - divmux
     - 74
     - A flop on each divided clock; the new clock takes the output at its own falling edge.
     - shortest half-period 49.1 / 48.9 % of 4 ns (mux, tt / slow)
   * - outbuf
     - 4
     - Slvt predriver through a 2.7 kΩ gate resistor into a 60/80-fin output stage, 50 fF load.
     - edges 27.2 and 27.4 / 36.8 and 36.8 / 21.2 and 21.6 ps, duty 50.28 / 50.62 / 50.16 %
       (outbuf, tt / slow / fast)

Results
-------

The rows of the specification at each corner, from the sign-off run of ``signoff/isetwin.toml``
(schematic, except the model rows). A row that is not met stands in ``signoff/pending`` with its
reason.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 12

   * - row
     - limit
     - tt
     - slow
     - fast
     - bench
   * - lowest frequency of the band set, at -40 and 125 °C
     - ≤ 2.5 GHz
     - 1.89, 2.35 GHz
     - 1.78, 2.23 GHz
     - 1.89, 2.34 GHz
     - vco
   * - highest frequency of the band set, at -40 and 125 °C
     - ≥ 4.0 GHz
     - 4.97, 5.61 GHz
     - 4.34, 4.87 GHz
     - 5.35, 6.05 GHz
     - vco
   * - least overlap of adjacent bands in 2.5 to 4.0 GHz, at -40 and 125 °C
     - ≥ 10 %
     - 71.5, 64.6 %
     - 74.5, 62.2 %
     - 66.4, 59.6 %
     - vco
   * - unity-gain bandwidth over N = 10 to 16, least and greatest
     - 5 to 15 MHz
     - 8.01, 9.06 MHz
     - 6.52, 6.80 MHz
     - 10.10, 10.73 MHz
     - model (model)
   * - least phase margin
     - ≥ 55°
     - 65.7°
     - 67.2°
     - 64.1°
     - model (model)
   * - 2.5 to 4.0 GHz change, band search included
     - ≤ 2 µs
     - 0.94 µs
     - 1.15 µs
     - 0.88 µs
     - model (model)
   * - integrated jitter at 4.0 GHz, 1 to 125 MHz
     - ≤ 5 ps
     -
     - 4.47 ps
     -
     - model (estimate)
   * - lock from 0.2 ns: worst error of the last 10 cycles
     - ≤ 50 ps
     - 12.52 ps
     - 9.84 ps
     - 2.37 ps (bench stopped after it)
     - lock
   * - lock: drift between the last two groups of 5 cycles
     - ≤ 5 ps
     - 2.28 ps
     - 1.53 ps
     - 0.63 ps (bench stopped after it)
     - lock
   * - model against transistors through the lock run
     - ≤ 20 %
     - 3.5 %
     - 5.7 %
     - 3.0 %
     - lock
   * - 5 fC ring strike: periods to the healthy loop
     - ≤ 3
     - 2.59
     - 2.82
     - 1.93
     - switchover
   * - 5 fC ring strike: half-periods after its own
     - 40 to 100 %
     - 46.2 to 50.5 %
     - 47.4 to 50.2 %
     - 49.6 to 50.6 %
     - switchover
   * - flipped PFD flop: periods to the healthy loop, at the flip deck's worst phases
     - ≤ 3
     - 1.71
     - 2.48
     - 1.58
     - switchover
   * - flipped PFD flop: half-periods after it
     - 40 to 100 %
     - 48.1 to 51.7 %
     - 47.5 to 53.4 %
     - 48.6 to 51.3 %
     - switchover
   * - divided cycles that are not N ring cycles
     - 0
     - 0
     - 0
     - 0
     - cycles
   * - cycles whose pump charge has the wrong sign
     - 0
     - 0
     - 0
     - 0
     - cycles
   * - switchovers, detector flags, holds and freeze in the strike-free run
     - 0
     - 0
     - 0
     - 0
     - cycles
   * - power of the whole IP at 4.0 GHz
     - ≤ 40 mW
     - 8.73 mW
     - 6.64 mW
     - 12.51 mW
     - cycles
   * - half-periods through a handover, coarse sweep over a whole period on the loops' own clocks, A to B to A from both polarities
     - 40 to 100 %
     - 44.5 to 97.6 %
     - 43.6 to 97.5 %
     - 43.0 to 98.2 %
     - mux
   * - static phase error (stretch)
     - ≤ 10 ps
     - 0.24 ps
     - 3.13 ps
     - 1.44 ps
     - cycles
   * - reference spur (stretch)
     - ≤ -35 dBc
     - -68.4 dBc
     - -64.8 dBc
     - -71.0 dBc
     - cycles
   * - ring and filter strike of 0.3 fC, model against transistors (stretch)
     - ≤ 20 %
     - **23.1**, 3.8 %
     - 16.0, 3.8 %
     - **38.2**, 5.4 %
     - lock
   * - logic bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - logic (RTL)

The range rows are judged at the three corners, which pair slow devices with R and C 20 % high and
fast devices with R and C 20 % low. With slow devices and R and C 20 % low, band 0 runs above
2.5 GHz over the whole control range, so the band set misses 2.5 GHz at that crossing. It fails and
is not mended (the loop's ring with Vctrl from a source, slow devices at 125 °C, a deck outside the
vco bench, schematic, ``doc/failures/ring-band-crossed-passives.md``).

The reference-loss rows, the detectors under mismatch and the logic's flow are not built yet. Power
is a row at tt only; the slow and fast figures are printed for reference. Every figure comes from
one sign-off run on a clean clone, every bench giving its figures at every corner.

The half-period that a strike lands in is held by the mute from the clock flag until the healthy
loop's first edge, so it can last up to the periods to the healthy loop given above. The switchover
bench does not judge that half-period, because it is the fault's own.

The switchover runs start both loops from the same held ring stages, so their edges come out
together, as two loops locked to one reference run. The flip runs go at the two phases where the flip
deck found its worst cases (``make flip``: eight phases in half a period, both PFD flops, both
directions), and the worse of them runs again with loop B 0.3 / 4.2 / 1.5 ps ahead of and behind A,
the loops' static phase spread at tt / slow / fast. Each complement input of clkmux passes two
4-fin inverters, sized with the loop's real clock detector on each clock in the mux bench. With the
first sizing, on two kit inverters standing in for the detector, the output followed /B 12.9 ps
later than A's path at slow, beyond the row's 10 ps match
(``doc/failures/clkmux-complement-path-ip.md``). The mux bench's paths deck now gives 234.3 ps
through A and B and 236.3 ps through /A and /B at slow, 184.2 and 185.7 ps at tt, and 149.9 and
151.2 ps at fast, and the tile's high time lies within 0.9 ps of T/2 at every corner (sign-off run,
schematic). The slowest strike at slow, strike_peak_down, takes 2.82 periods.

A flipped flop now reaches the request at the healthy side 212.9 ps after the flip at slow, against
391.4 ps before, because the pulse detector times only the unmatched part of a pulse (threshold and
flag 74.7 ps against 197.1) and the window is one RC stage (56.6 ps against 115.9) (flip deck, slow,
schematic). The flip deck's worst case over its 32 flips is 1.73 / 2.46 / 1.60 periods at tt / slow /
fast (``doc/failures/selector-flip-latency.md``). When the reference stops, both loops flag within
0.1 to 0.3 ps of each other in the flip deck, and the two loops' divided edges sit 0.21 / 0.26 ps
apart in the cycles run at tt / slow, far inside the 49.5 / 56.6 / 43.5 ps window.

Lock on transistors
-------------------

The lock bench runs one whole loop (``cells/loop.sp``, every block) from its corner's codes, chosen
by the logic's band search on the characterisation (band 13 at every corner, pump code 11,
N = 16), with Vctrl preset to the fitted value and a 0.2 ns phase error. It arms the
detectors when the logic's lock count of 32 clean cycles would fill and judges the last ten cycles,
all armed. No flag rose while armed at any corner. The unmatched parts are read on the run's 3 ps
time grid, so the widest of them is a multiple of 3 ps.

.. list-table::
   :header-rows: 1

   * - lock bench
     - tt
     - slow
     - fast
   * - pulse detector's timing-copy delay, widest armed unmatched part
     - 36.5 ps, 12.0 ps
     - 45.2 ps, 12.0 ps
     - 27.7 ps, below the run's 3 ps grid
   * - frequency error over the first divided periods (the model's start)
     - 0.046 %
     - -0.025 %
     - 0.082 %

The whole-IP benches pick their band and Vctrl on the loop's own ring and settle on the same bands
(13 at every corner).

The plots ``doc/plots/lock_tt.png``, ``lock_slow.png`` and ``lock_fast.png`` show the transistor
phase error with the model's and the 50 ps limit. The model's ring strike takes the pair's
differential swing, 2·Vswing·Cnode (``doc/failures/lock-ring-strike-normalisation.md``). It still
misses the transistors by 29.6 % at tt and 66.8 % at fast (17.9 % at slow), where the loop takes out
more of the error by the next edge than the model does, which is not explained yet. Both strikes are
piecewise-linear currents with a vertex every picosecond, so each carries exactly its charge at any
time step (``isetwin/stimulus.py``); the earlier exponential source delivered 0.5 to 4 % more than
its charge at a 2 ps step, depending on where the time grid fell.

Loop parameters
---------------

The model bench measures every block at its corner (schematic), picks the codes by the logic's own
band search, and gives the loop's figures from the phase-domain model. The pump code is 11 at every
N (``rtl/pump_table.svh``).

.. list-table::
   :header-rows: 1

   * - quantity (model bench)
     - tt
     - slow
     - fast
   * - unity-gain bandwidth over N = 10 to 16 (model)
     - 8.01 to 9.06 MHz
     - 6.52 to 6.80 MHz
     - 10.09 to 10.72 MHz
   * - least phase margin, sampling delay included (model)
     - 65.7°
     - 67.2°
     - 64.1°
   * - 2.5 to 4.0 GHz change to 0.1 %, band search included (model with the RTL in Verilator)
     - 0.94 µs
     - 1.15 µs
     - 0.88 µs
   * - pump unit current
     - 2.41 µA
     - 2.05 µA
     - 3.17 µA
   * - search point (pump preset level), share of the Vctrl range
     - 0.315 V, 0.26
     - 0.299 V, 0.20
     - 0.331 V, 0.32
   * - band span S and step D near 4 GHz
     - 20.5 %, 6.8 %
     - 15.0 %, 5.7 %
     - 23.6 %, 7.9 %
   * - 4 GHz lock point, and its room to the band's nearer end
     - band 13 at 0.333 V, 4.5 %
     - band 13 at 0.347 V, 2.7 %
     - band 13 at 0.349 V, 6.4 %
   * - PFD reset pulse, divider delay
     - 43.9 ps, 36.9 ps
     - 58.7 ps, 47.8 ps
     - 34.7 ps, 29.3 ps
   * - first divided edge after a restart, against the reference edge
     - -80 to +87 ps
     - -69 to +98 ps
     - -171 to -4 ps
   * - ring node swing and capacitance, Vswing·Cnode
     - 0.323 V, 25.7 fF, 8.3 fC
     - 0.274 V, 21.5 fF, 5.9 fC
     - 0.348 V, 33.2 fF, 11.6 fC

The vco bench adds the figures of the ring with its real loads. KVCO at the 4 GHz lock point is
3.09 / 2.28 / 3.49 GHz/V and at most 3.09 / 2.40 / 3.75 GHz/V in the bands that N uses (tt / slow /
fast). That is above the plan's budget of 3 GHz/V at tt and fast, which the bandwidth rows absorb
because the pump table was set from the measured KVCO. A band's 4 GHz lock point moves by +18.7 /
+16.4 / +19.1 % of 4 GHz from -40 to 125 °C, far more than S - D, so no band rides the drift alone.
The loops must take turns through a window comparator on Vctrl, which is not built yet.

The ring cell runs 9 % more current than the first doubled cell at the same swing and node
capacitance, to give back the speed that the strike sensor's coupling capacitors take. Band 15 now
gives 4.35 GHz at the search point at slow (model bench characterisation of the schematic, slow),
and 4.0 GHz locks in band 13 at every corner (``doc/failures/ring-slow-speed.md``). With every wire
load doubled the slow ring runs 0.7 % slower and 4.0 GHz still locks in band 13 (vco and model
benches at slow with ``-D wire_scale=2``, schematic, single-bench runs).

Jitter estimate
---------------

ngspice has no periodic noise analysis, so the jitter is an estimate. The ring's impulse sensitivity
comes from 24 small charge kicks in one transient at 4.0 GHz, the device noise from ``.noise`` at
eight bias points of the cycle, and both are shaped by the closed loop and integrated from 1 to
125 MHz (model bench, slow, band 13 at 0.347 V). At each bias point the ring's noise is read as one output, the sum of
every node's noise current weighted by that node's sensitivity, so a device that drives both nodes of
a stage keeps its correlation (the tail's shares cancel, the input pair's add). The estimate is
4.47 ps rms against the 5 ps limit (``doc/plots/jitter_slow.png``).

.. list-table::
   :header-rows: 1

   * - source (model bench, slow, estimate)
     - rms jitter
   * - ring cells
     - 3.71 ps
   * - ring bias (vcobias)
     - 2.11 ps
   * - pump
     - 0.96 ps
   * - filter resistor
     - 0.81 ps
   * - ring loads
     - 0.43 ps
   * - all, summed in power
     - 4.47 ps

The free-running ring gives -76.8 dBc/Hz at 1 MHz, against -68.7 dBc/Hz with the first bias and
ring. Counted node by node, as before, the ring cells give 3.61 ps. The pump's share grew from
0.85 ps with the lock point's KVCO (2.53 GHz/V at slow, up from 2.32), while the ring cells' fell
from 4.17 ps with their 9 % more current. The reference path (refbuf, PFD
and dividers) is not in the estimate. The first design gave 11.1 ps, set by the replica OTA's noise
on vbn; the attempts are in ``doc/failures/model-jitter-bias-noise.md``.

CPU time
--------

CPU minutes of one bench at one corner, summed over its ngspice runs (one thread each), from the
sign-off run on a clean clone with 8 cores. signoff keeps 8 bench jobs going and the model, lock,
switchover and mux benches run up to three ngspice runs each, so up to 24 runs shared the 8 cores
and every time here carries that contention. The vco bench prints no CPU, so its wall time is
given.

.. list-table::
   :header-rows: 1

   * - bench
     - what runs
     - tt
     - slow
     - fast
     - target
   * - vco
     - 16 bands at two Vctrl levels, at -40 and 125 °C (two runs a corner), each run sized from
       the band's own speed
     - 9.9, 9.2 min wall
     - 10.5, 9.1 min wall
     - 9.5, 8.3 min wall
     - 5 min
   * - model
     - characterisation (the band grid over one period from 0.7 ns at 3 ps, corrected to 2 ps,
       each point started from one held node with KLU), then the model and the retune through the RTL
     - 8.8 min
     - 12.4 min (jitter included)
     - 10.8 min
     - 10 min
   * - lock
     - the ring points of its own band search, the pump codes, about 203 ns of one whole loop at
       3 ps, beside clean, ring-strike and filter-strike runs at 2 ps from a settled state
     - 59.9 min (55.8 min wall)
     - 56.9 min (53.4 min wall)
     - 66.2 min (62.1 min wall)
     - 25 min
   * - cycles
     - own codes, 45.6 ns of the whole IP at 3 ps (2 ps at fast)
     - 26.8 min
     - 25.9 min
     - 33.6 min
     - 12 min
   * - switchover
     - own codes, two clean probe runs, five strikes and four flips of the whole IP at 2 ps,
       three at a time
     - 31.6 min
     - 29.1 min
     - 32.7 min
     - 20 min
   * - mux
     - the corner's ring recorded, the four input paths, then one coarse sweep of 82 handovers and
       the freeze cases, both loops' clocks through their own d2s and clock detector
     - 25.1 min
     - 23.2 min
     - 26.4 min
     - 14 min
   * - detector
     - the lone clock detectors, then one shared transient of one ring with 40 strikes
     - 8.6 min (8.4 min wall)
     - 8.3 min (7.7 min wall)
     - 8.4 min (8.4 min wall)
     - 15 min
   * - logic
     - Verilator build, 138 cases, Icarus reset test
     - 1 min
     -
     -
     - 10 min

The whole ``.ci/run`` took 85.2 minutes of wall and 586 CPU minutes on 8 cores, against 107.4 and 640
for the tree before. It misses the 45 minutes and 300 CPU minutes asked of it (``ci-time`` in
``signoff/pending``). The model bench's grid starts each point from one held node with KLU, which
ended most of its retried starts at fast, the switchover bench's fault currents have a vertex every
3 ps in their tail in place of every 1 ps, the lock bench's ring-strike run stops one cycle sooner,
and the detector bench runs its two transients side by side. A 4 ps main step for the lock run was
1.0 to 1.7 ps off a 1 ps run at tt and slow and stalled at fast (lock deck, first 25 ns, schematic),
and the cycles run at fast stalled at 3 ps even with a 2 ps first step (cycles bench, schematic) (``doc/failures/sim-bench-cost.md``). The tests run beside the
sign-off run. The flip deck (``make flip``, 37 to 46 CPU minutes a corner on a
loaded machine) and the mux close-ups (``make mux-close``) run outside the sign-off run. The lock run
is at a 3 ps maximum step with its preset raised by the coarse step's own frequency offset (0.7 to
0.8 mV), which matches a 1 ps run within 0.34 to 0.87 ps over its first 25 ns at every corner. Its
strike runs and the other whole-IP decks stay at 2 ps, because at 3 ps the output path through clkmux
and outbuf is 1 to 2 ps off a 1 ps run even with the drift taken out
(``doc/failures/sim-step-check.md``).

Simulation notes
----------------

The transient runs use the trapezoidal method. The whole-IP and lock runs start powered up (``uic``)
from a small bias solution with the dividers, Vctrl, two ring stages, the pulse-detector copies and
the selector's latches held, and a start that stalls is tried again with Vctrl nudged by up to
0.5 mV or from another ring state. The vco bench runs at a 1 ps step, because 2 ps stalled with
the gate bank at tt and fast. Operating points of the ring with the gate bank need KLU and a 1 GΩ
shunt. BSIM-CMG through OSDI costs about 8 to 10 µs a device evaluation, which sets every time
above.

Plots
-----

The plots are made by ``python3 -m isetwin.plots build/signoff`` from the sign-off run's vco, lock and
model benches: ``tuning_CORNER.png`` (ring frequency by band and Vctrl), ``lock_CORNER.png`` (lock
transient with the model and the limit) and ``jitter_slow.png`` (the jitter estimate by source). The
committed tuning and lock plots come from the sign-off run before the vco bench moved to -40 and
125 °C and before the pulse detector changed; ``make plots`` now draws both temperatures in each
tuning plot, and they have not been made again yet.
