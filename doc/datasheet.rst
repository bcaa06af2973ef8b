ISETWIN datasheet
=================

ISETWIN gives one processor tile a 2.5 to 4.0 GHz clock that survives a particle strike. Two identical
charge-pump PLLs lock to one 250 MHz reference. Each watches its own output with a clock detector and
a strike sensor on every ring node, and its own PFD with a pulse detector. When the selected loop
faults, a selector hands the tile's clock to the other loop, retimed on the healthy clock, so no half
period across the handover is shorter than 40 % of the period. When both loops fault together the
reference is taken as lost and every pump holds.

Every figure below is from the schematic (pre-layout, ideal R and C, 0.15 fF of wire on every local
net) and names the bench and corner that gave it. Nothing is drawn and no figure comes from an
extracted layout.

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
     - pump current, 5 µA × (code + 1)
   * - preset_a, preset_b
     - in
     - hold the pump, tie Vctrl to the low-frequency end, restart the dividers on a reference edge
   * - arm_a, arm_b
     - in
     - the loop is locked and may fault or take over
   * - clr_a, clr_b
     - in
     - clear the sticky detector flags
   * - release_a, release_b
     - in
     - release one held pump
   * - clk_out
     - out
     - tile clock into 50 fF
   * - clk_ctrl
     - out
     - selected loop's divided clock, for the control logic
   * - sel, pol
     - out
     - selected loop (0 is A) and its polarity
   * - hold_a, hold_b
     - out
     - each pump held after a lost reference
   * - upw_x, dnw_x, ckf_x
     - out
     - sticky flags of each loop's pulse detector and clock detector (ckf includes the strike sensor)

Blocks
------

Device counts are BSIM-CMG transistors, flattened. Figures come from each block's own bench at the
corners named (schematic).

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
     - skew 0 ps nominal (pfd, tt)
   * - pfd
     - 46
     - Two static flops with an arming node, reset through a NAND and two inverters.
     - reset pulse 43.7 ps at tt, 58.6 ps at slow; no dead zone at ±2 ps; offset 2.1 ps at code 15 (pfd)
   * - pump
     - 76
     - Unit current from an OTA that forces 3/7 of vdd across a resistor of the filter's kind.
       The sink is set by an amplifier that holds the dump node at Vctrl.
       Make-before-break switches.
     - Icp 4.8 to 80.5 µA at tt; UP/DN mismatch 0.48 % (tt), 0.99 % (slow), 0.14 % (fast) over
       Vctrl 0.25 to 0.50 V; preset level 0.280 V at tt (pump)
   * - filter
     - 0
     - R = 10 kΩ, C1 = 12 pF, C2 = 0.3 pF, all ideal and scaled.
     - zero 1.33 MHz, pole 54 MHz (model)
   * - vcobias
     - 12
     - Reference current mostly from a 4.2 kΩ resistor plus a degenerated device on Vctrl sets
       vbp through a copy of the load pair. A replica half-cell and an OTA set vbn.
     - replica error 2.6 mV (tt), 5.3 mV (slow) (vco)
   * - delaycell
     - 15
     - Slvt pair, 16-fin tail at 40 nm, symmetric loads, 7 fF fixed and a binary bank of 1.31 fF
       units on each output behind PMOS switches.
     - Vswing 0.31 V, Cnode 13.1 fF, 4.05 fC at 4 GHz (vco, tt)
   * - strike
     - 32
     - One ratioed gate for each delaycell, ORed into ``trip``.
     - trips at 5 fC at every timing tried, quiet at 0.3 fC (development deck, tt and slow)
   * - d2s
     - 22
     - Two mirror-load amplifiers with swapped inputs, restoring inverters and a weak
       cross-coupled pair.
     - duty 50.5 to 51.9 % (vco, tt)
   * - tspc
     - 15
     - Nine-transistor TSPC toggle with reset.
     - divides up to 6 GHz at every corner (divider)
   * - counter
     - 148
     - Four static flops and next-state logic, counting on the falling edge of the TSPC output.
       A flop on the reference samples ``restart`` into ``rstdiv``.
     - no count error for N = 10 to 16 up to 6 GHz at every corner (divider)
   * - delayline
     - 148
     - Eight delaycells with dummy loads that match the ring's strike-sensor load.
     - 0.979 of the period at 4.06 GHz, 0.986 at 2.54 GHz (development deck, tt)
   * - clkdet
     - 85
     - Two d2s converters, XOR, one delaycell as a T/8 width filter, sticky flag.
     - clean clock quiet, T/4 step flagged (detector, tt, slow, fast)
   * - pulsedet
     - 92
     - Two copies of the PFD reset path on each side and a sticky latch.
     - threshold 63.2 ps at tt, 1.45 times the locked pulse (pfd)
   * - selector
     - 392
     - Armed faults, a 77 ps coincidence window, SR latch and hold latch, handover sampled on the
       healthy clock with 62 ps of resolve time before sel and pol move.
     - window 77 ps (tt), 93 ps (slow), 64 ps (fast) (development deck)
   * - clkmux
     - 200
     - Tristate 4:1 multiplexer with a keeper, clock inputs delayed by a copy of the retiming path.
     - half-periods 48.1 to 91.5 % through the handover over ten phase offsets (mux, tt)
   * - divmux
     - 70
     - Each divided clock is released and taken on its own falling edge.
     - shortest half-period 50 % of 4 ns (mux, tt)
   * - outbuf
     - 4
     - Two slvt inverters into 50 fF.
     - edges 29.2 and 29.9 ps, duty 50.07 % (outbuf, tt); 43.4 and 41.1 ps at slow

Results
-------

The rows of the specification, as the benches give them on the schematic. Rows of the model, the
reference-loss run, the detectors under mismatch and the logic are not built yet and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - bench
   * - lowest frequency of the band set
     - ≤ 2.5 GHz
     - 1.50 GHz
     - 1.08 GHz
     - 2.30 GHz
     - vco
   * - highest frequency of the band set
     - ≥ 4.0 GHz
     - 5.74 GHz
     - 4.09 GHz
     - 8.62 GHz
     - vco
   * - least overlap of adjacent bands in 2.5 to 4.0 GHz
     - ≥ 10 %
     - 59.2 %
     - 36.9 %
     - 71.8 %
     - vco
   * - KVCO of those bands (budget 3 GHz/V, not a row)
     -
     - 3.90 GHz/V
     - 2.58 GHz/V
     - 4.88 GHz/V
     - vco
   * - lock from 0.2 ns, worst error of the last 10 cycles
     - ≤ 50 ps
     - 18.0 ps
     - 1888 ps (preset off)
     - 1347 ps (preset off)
     - lock
   * - lock, drift between the last two groups of 5 cycles
     - ≤ 5 ps
     - 2.7 ps
     - 240 ps (preset off)
     - 523 ps (preset off)
     - lock
   * - 5 fC ring strike: periods, half-periods
     - ≤ 3, 40 to 100 %
     - 2.63, 40.3 to 67.8 %
     - 3.57, 52.3 to 91.1 % (preset off)
     - 1.87, 25.3 to 45.5 % (preset off)
     - switchover
   * - flipped PFD flop: periods, half-periods
     - ≤ 3, 40 to 100 %
     - 2.63, 46.5 to 82.8 %
     - 3.29, 61.9 to 110 % (preset off)
     - 2.44, 31.1 to 57.9 % (preset off)
     - switchover
   * - count errors, wrong-sign cycles, switchovers
     - 0, 0, 0
     - 0, 0, 0
     - not measured (preset off)
     - not measured (preset off)
     - cycles
   * - power at 4.0 GHz
     - ≤ 40 mW
     - 3.16 mW
     -
     -
     - cycles
   * - half-periods through a handover over ten phase offsets
     - 40 to 100 %
     - 48.1 to 91.5 %
     - 46.0 to 94.1 %
     - 49.7 to 90.2 %
     - mux
   * - output periods from the flag to the healthy clock (not a row)
     - 
     - 3.20
     - 3.53
     - 2.95
     - mux

The slow and fast runs of the lock and whole-IP benches keep the typical corner's band, pump code and
Vctrl preset ("preset off" above), which cannot give 4.0 GHz there, so those figures say little about
the design and the rows wait for per-corner preset codes. "see CI" marks a figure that only the CI
run prints; the pending list says whether it is met.

The same loop closed around the behavioural oscillator and divider, fitted to band 13 at tt
(4.0 GHz at 0.355 V, 3.9 GHz/V), settles from 163 ps to 6.2 ps at worst over the last ten cycles
with 0.6 ps of drift in 300 ns (lock_behavioural bench, tt, transistor PFD, pump and filter).

The strike that lands on a ring node at its plateau (the impulse sensitivity's null) still advances
the struck loop by about 28 ps, because 5 fC is about the node's whole charge (4.05 fC at 4 GHz, vco,
tt). The half-period that follows it reaches the output before the handover, which is why the
shortest half-period of the strike runs sits at 40.3 %, at the edge of the limit.

CPU time
--------

One ngspice thread, at tt, on a machine shared with other runs, so the times are upper bounds.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - devices
     - CPU
     - target
   * - vco (32 transients)
     - 16 bands × 2 Vctrl
     - ring, bias, sensors, d2s
     - 4.4 min
     - 5 min
   * - lock
     - 120 ns
     - about 420
     - 16 to 20 min
     - 15 min
   * - cycles
     - 45.6 ns
     - about 2,150 (whole IP)
     - 39 min
     - 10 min
   * - switchover (3 transients)
     - 3 × about 6 ns
     - about 2,150
     - 15 min
     - 15 min
   * - mux (11 transients)
     - 10 × 5 ns and 12 ns
     - selector, muxes, buffer
     - 19 min
     - 5 min
   * - detector
     - 4 ns
     - clkdet with bias
     - 0.3 min
     - 8 min

The whole IP costs about 50 s of CPU a simulated nanosecond, about 100 ms a time point at the 2 ps
step. Its 2,150 devices are well above the 1,500 of the plan: the selector (392), clkmux (200) and
the two counters and delay lines (148 each) are the places to save. The cycles bench is 3.9 times
its target and the mux bench 3.8 times.

Simulation notes
----------------

The transient runs use the trapezoidal method with a 2 ps maximum step, a node tolerance of 10 µV,
40 Newton iterations a point and a 1 GΩ shunt on every node (``rshunt``). With 5 ps steps the runs
that hold the d2s stopped with "timestep too small", and without the shunt some operating points of
the counter did not converge at the fast corner. Each run solves its operating point with ``.ic``
holding the state of the dividers, Vctrl and one ring node, rather than starting from ``uic``.
BSIM-CMG through OSDI costs about 10 µs a device evaluation, which sets the CPU time below.
