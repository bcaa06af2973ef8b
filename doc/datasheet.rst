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

Device counts are BSIM-CMG transistors, flattened. The whole IP holds 2,498 (880 a loop).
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
     - reset pulse 43.8 / 58.6 / 34.6 ps with the pump and pulse detector as loads (model
       bench characterisation, tt / slow / fast)
   * - pump
     - 80
     - A vdd/6 reference across a resistor of the filter's kind sets the unit current, so Icp·R
       holds over the spread. The reference device's drain is held at Vctrl by a second amplifier,
       so every unit copies it over the whole control range. Make-before-break switches and a sink
       matched by an amplifier on the dump node.
     - code 11: 28.6 / 22.1 to 22.6 / 38.1 µA; worst change from Vctrl 0.25 to 0.5 V
       1.0 / 4.8 / 0.6 %; UP/DN mismatch 0.14 / 2.0 / 0.06 % (pump, tt / slow / fast)
   * - filter
     - 0
     - R = 10 kΩ, C1 = 12 pF, C2 = 0.3 pF, all ideal and scaled.
     - zero 1.33 MHz, pole 54 MHz at nominal values
   * - vcobias
     - 12
     - A 0.45 kΩ pedestal and a degenerated device on Vctrl set vbp through a copy of the load
       pair. A replica half-cell and an OTA set vbn. The reference and the replica are four ring
       stages wide and the OTA has a 48-fin pair, so their noise on vbn and vbp stays below the
       ring cells' own.
     - tail 105 / 84 / 144 µA at 4 GHz (vco, tt / slow / fast)
   * - delaycell
     - 17
     - Slvt pair, symmetric loads, a fixed slvt gate capacitor and a 4-bit bank of 420 nm gates
       driven from the band lines on each output. The gate oxide tracks device speed, so the band
       set spans nearly the same range at every corner. The stage runs at twice the plan's tail
       current and node capacitance, which the jitter row needs.
     - Vswing·Cnode 4.2 / 2.9 / 5.4 fC at 4 GHz (vco, tt / slow / fast)
   * - strike
     - 82
     - For each delaycell, a ratioed gate that trips when both outputs are low, and a window on
       the pair's common mode, about 25 mV above and 20 mV below the ring's own mean, taken
       through 100 kΩ resistors with 1.5 fF across each. All are ORed into ``trip``.
     - 5 fC at 16 timings in each sign: all flagged at tt and slow, within 94 and 64 ps; at fast
       4 pull-downs and 1 pull-up missed. 0.3 fC and clean runs quiet (detector, one nominal
       sample, tt / slow / fast)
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
     - 156
     - Four copies of the PFD reset path on each side and a sticky latch, so the threshold tracks
       the locked pulse.
     - threshold 126.6 / 170.2 / 97.7 ps, 2.56 / 2.45 / 2.50 times the widest armed pulse (lock,
       tt / slow / fast)
   * - selector
     - 424
     - Armed faults, a coincidence window, a request latch gated by the freeze, and set-dominant
       latches for hold_a, hold_b and freeze. The handover is sampled after both edges of the
       healthy clock, with the polarity that keeps the output's level. A loop's clock flag raises
       its mute while the other loop is armed and healthy and the latch is not frozen.
     - window 77 / 93 / 64 ps (development deck, tt / slow / fast)
   * - clkmux
     - 224
     - Tristate 4:1 multiplexer with a keeper. Each input passes a copy of the selector's path from
       the sample to the decode, and the decode takes sel and pol on matched true and complement
       rails. A muted input is held by a clocked keeper inside its matched path, so the tile keeps
       its level until the healthy loop takes over.
     - see the mux rows below
   * - divmux
     - 74
     - A flop on each divided clock; the new clock takes the output at its own falling edge.
     - shortest half-period 48.9 to 49.3 % of 4 ns (mux, every corner)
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
   * - lowest frequency of the band set
     - ≤ 2.5 GHz
     - 1.88 GHz
     - 2.03 GHz
     - 1.73 GHz
     - vco
   * - highest frequency of the band set
     - ≥ 4.0 GHz
     - 4.77 GHz
     - 4.45 GHz
     - 4.89 GHz
     - vco
   * - least overlap of adjacent bands in 2.5 to 4.0 GHz
     - ≥ 10 %
     - 63.6 %
     - 58.7 %
     - 62.8 %
     - vco
   * - bandwidth over N = 10 to 16, least and greatest
     - 5 to 15 MHz
     - 8.21, 8.93 MHz
     - 6.09, 6.67 MHz (rerun)
     - 9.76, 10.59 MHz
     - model (model)
   * - least phase margin
     - ≥ 55°
     - 65.8°
     - 67.3° (rerun)
     - 64.2°
     - model (model)
   * - 2.5 to 4.0 GHz change, band search included
     - ≤ 2 µs
     - 1.02 µs
     - 0.82 µs (rerun)
     - 0.89 µs
     - model (model)
   * - integrated jitter at 4.0 GHz, 1 to 125 MHz
     - ≤ 5 ps
     -
     - 4.89 ps (rerun)
     -
     - model (estimate)
   * - lock from 0.2 ns: worst error of the last 10 cycles
     - ≤ 50 ps
     - 9.14 ps
     - 14.02 ps (rerun)
     - 6.18 ps
     - lock
   * - lock: drift between the last two groups of 5 cycles
     - ≤ 5 ps
     - 2.16 ps
     - 2.46 ps (rerun)
     - 2.26 ps
     - lock
   * - model against transistors through the lock run
     - ≤ 20 %
     - 5.2 %
     - 5.9 % (rerun)
     - 4.8 %
     - lock
   * - 5 fC ring strike: periods to the healthy loop
     - ≤ 3
     - 2.46
     - 2.65
     - 2.33
     - switchover
   * - 5 fC ring strike: half-periods after it
     - 40 to 100 %
     - 48.8 to 51.2 %
     - 46.8 to 53.1 %
     - 47.1 to 50.4 %
     - switchover
   * - flipped PFD flop: periods to the healthy loop, worst of four phases
     - ≤ 3
     - **3.08**
     - **3.56**
     - 2.68
     - switchover
   * - flipped PFD flop: half-periods after it
     - 40 to 100 %
     - 48.0 to 87.8 %
     - 46.4 to 89.0 %
     - 49.1 to 87.3 %
     - switchover
   * - divided cycles that are not N ring cycles
     - 0
     - 0
     - 0
     - 0
     - cycles
   * - cycles whose pump charge has the wrong sign
     - 0
     - 0 of 22
     - **1** of 22
     - 0
     - cycles
   * - switchovers in the strike-free run
     - 0
     - 0
     - 0
     - 0
     - cycles
   * - power of the whole IP at 4.0 GHz
     - ≤ 40 mW
     - 8.30 mW
     - 5.97 mW
     - 11.77 mW
     - cycles
   * - half-periods through a handover, over a whole period of offsets, A to B to A from both polarities
     - 40 to 100 %
     - 45.2 to 98.1 %
     - 42.0 to 98.2 %
     - 46.4 to 97.2 %
     - mux
   * - static phase error (stretch)
     - ≤ 10 ps
     - 2.5 ps
     - 5.0 ps
     - 0.5 ps
     - cycles
   * - reference spur (stretch)
     - ≤ -35 dBc
     - -67.2 dBc
     - -66.1 dBc
     - -70.4 dBc
     - cycles
   * - ring and filter strike of 0.3 fC, model against transistors (stretch)
     - ≤ 20 %
     - **26.9**, 7.7 %
     - 18.2, 3.0 % (rerun)
     - **60.7**, 10.1 %
     - lock
   * - logic bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - logic (RTL)

The reference-loss rows, the detectors under mismatch and the logic's flow are not built yet. Power
is a row at tt only; the slow and fast figures are printed for reference. Figures marked rerun come
from the model and lock benches run again at slow on the final code, after the benches' copy of the
band search was made to follow the logic's rule (band 15 at 0.305 V for 4.0 GHz); in the sign-off
run the lock bench at slow had stopped there and the model bench had taken band 14.

A flipped PFD flop at slow reaches the selector 391 ps after the flip, 170 ps of it the pulse
detector's threshold, and the handover then waits up to half a period for its sample and up to half
a period more for a rising output edge. Over four flip times the worst case is 3.56 periods at slow
and 3.08 at tt (``doc/failures/selector-flip-latency.md``). In the slow cycles run one of 22 judged
cycles carried charge against its phase error while the loop sat at a 5.0 ps static phase error; it
has not been analysed yet.

Lock on transistors
-------------------

The lock bench runs one whole loop (``cells/loop.sp``, every block) from its corner's codes, chosen
by the logic's band search on the characterisation (band 14 at tt and fast, band 15 at slow, pump
code 11, N = 16), with Vctrl preset to the fitted value and a 0.2 ns phase error. It arms the
detectors when the logic's lock count of 32 clean cycles would fill and judges the last ten cycles,
all armed. No flag rose while armed at any corner.

.. list-table::
   :header-rows: 1

   * - lock bench
     - tt
     - slow (rerun)
     - fast
   * - pulse threshold, widest armed pulse
     - 128.6 ps, 52.1 ps
     - 171.9 ps, 71.1 ps
     - 101.2 ps, 39.7 ps
   * - cycle where the lock count fills
     - 35
     - 36
     - 35
   * - frequency error over the first divided periods (the model's start)
     - 0.017 %
     - 0.014 %
     - 0.073 %

The whole-IP benches pick their band and Vctrl on the loop's own ring and settle on the same bands
(14, 15 and 14 at tt, slow and fast).

The plots ``doc/plots/lock_tt.png``, ``lock_slow.png`` and ``lock_fast.png`` show the transistor
phase error with the model's and the 50 ps limit. The model's ring strike takes the pair's
differential swing, 2·Vswing·Cnode (``doc/failures/lock-ring-strike-normalisation.md``). It still
reads 16 to 29 % low at tt, and at fast the loop takes out more of the error by the next edge than the
model does, which is not explained yet.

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
     - 8.21 to 8.93 MHz
     - 6.09 to 6.67 MHz
     - 9.76 to 10.59 MHz
   * - least phase margin, sampling delay included (model)
     - 65.8°
     - 67.3°
     - 64.2°
   * - 2.5 to 4.0 GHz change to 0.1 %, band search included (model with the RTL in Verilator)
     - 1.02 µs
     - 0.82 µs
     - 0.89 µs
   * - pump unit current
     - 2.41 µA
     - 2.05 µA
     - 3.17 µA
   * - search point (pump preset level), share of the Vctrl range
     - 0.315 V, 0.26
     - 0.299 V, 0.20
     - 0.331 V, 0.32
   * - band span S and step D near 4 GHz
     - 20.3 %, 7.4 %
     - 14.8 %, 6.1 %
     - 23.4 %, 8.6 %
   * - 4 GHz lock point, and its room to the band's nearer end
     - band 14 at 0.362 V, 4.4 %
     - band 15 at 0.305 V, 2.7 %
     - band 14 at 0.364 V, 6.4 %
   * - PFD reset pulse, divider delay
     - 44.4 ps, 36.9 ps
     - 58.5 ps, 47.8 ps
     - 34.6 ps, 29.3 ps
   * - first divided edge after a restart, against the reference edge
     - -80 to +87 ps
     - -69 to +98 ps
     - -171 to -4 ps
   * - ring node swing and capacitance, Vswing·Cnode
     - 0.324 V, 23.8 fF, 7.7 fC
     - 0.275 V, 20.2 fF, 5.6 fC
     - 0.349 V, 30.6 fF, 10.7 fC

The vco bench adds the figures of the ring with its real loads. KVCO at the 4 GHz lock point is
2.99 / 2.17 / 3.41 GHz/V and at most 3.20 / 2.29 / 3.69 GHz/V in the bands that N uses (tt / slow /
fast). That is above the plan's budget of 3 GHz/V at tt and fast, which the bandwidth rows absorb
because the pump table was set from the measured KVCO. A band's 4 GHz lock point moves by +17.5 /
+14.3 / +18.2 % of 4 GHz from -40 to 125 °C, far more than S - D, so no band rides the drift alone.
The loops must take turns through a window comparator on Vctrl, which is not built yet.

At slow, band 15 gives 3.987 GHz at the search point, 0.33 % short of 4.0 GHz, since the strike
sensor's coupling capacitors load every ring node. The logic then ends its search on band 15 and
locks there near 0.305 V, in the top band with no band above it
(``doc/failures/model-slow-top-band.md``). The slow figures of this section come from a model bench
run at slow after the benches' copy of the search rule was made to follow the logic's; the sign-off
run of the rest took band 14 at slow.

Jitter estimate
---------------

ngspice has no periodic noise analysis, so the jitter is an estimate. The ring's impulse sensitivity
comes from 24 small charge kicks in one transient at 4.0 GHz, the device noise from ``.noise`` at
eight bias points of the cycle, and both are shaped by the closed loop and integrated from 1 to
125 MHz (model bench, slow, band 15 at 0.305 V). At each bias point the ring's noise is read as one output, the sum of
every node's noise current weighted by that node's sensitivity, so a device that drives both nodes of
a stage keeps its correlation (the tail's shares cancel, the input pair's add). The estimate is
4.89 ps rms against the 5 ps limit (``doc/plots/jitter_slow.png``).

.. list-table::
   :header-rows: 1

   * - source (model bench, slow, estimate)
     - rms jitter
   * - ring cells
     - 4.17 ps
   * - ring bias (vcobias)
     - 2.22 ps
   * - pump
     - 0.85 ps
   * - filter resistor
     - 0.78 ps
   * - ring loads
     - 0.51 ps
   * - all, summed in power
     - 4.89 ps

The free-running ring gives -76.3 dBc/Hz at 1 MHz, against -68.7 dBc/Hz with the first bias and
ring. Counted node by node, as before, the ring cells give 4.06 ps. The reference path (refbuf, PFD
and dividers) is not in the estimate. The first design gave 11.1 ps, set by the replica OTA's noise
on vbn; the attempts are in ``doc/failures/model-jitter-bias-noise.md``.

CPU time
--------

One ngspice thread a run, from the sign-off run on 8 cores with every bench running at once, so the
times are upper bounds. The lock and whole-IP benches include their own characterisation. The lock
bench at slow is taken from its rerun.

.. list-table::
   :header-rows: 1

   * - bench
     - what runs
     - tt
     - slow
     - fast
     - target
   * - model
     - characterisation, then the model and the retune through the RTL
     - 8.6 min
     - 11.2 min (jitter included)
     - 9.9 min
     - 8 min
   * - lock
     - characterisation, about 195 ns of one whole loop at 3 ps, two strike runs at 2 ps
     - 42.5 min
     - 39.7 min (rerun)
     - 43.4 min
     - 30 min
   * - cycles
     - own codes, 45.6 ns of the whole IP at 2 ps
     - 23.3 min
     - 22.6 min
     - 24.2 min
     - 15 min
   * - switchover
     - own codes, four flip runs and five strike runs of the whole IP at 2 ps
     - 20.9 min
     - 19.8 min
     - 22.9 min
     - 8 min
   * - mux
     - one transient, 82 handovers and the freeze cases
     - 11.6 min
     - 11.5 min
     - 12.4 min
     - 20 min
   * - detector
     - one ring, clean runs, a T/4 step, 5 fC at 16 timings in both polarities, 0.3 fC at 4
     - 17.9 min
     - 17.6 min
     - 15.4 min
     - 15 min
   * - logic
     - Verilator build, 138 cases, Icarus reset test
     - 1 min
     -
     -
     - 10 min

The lock run is at a 3 ps maximum step with its preset raised by the coarse step's own frequency
offset (0.7 to 0.8 mV), which matches a 1 ps run within 0.34 to 0.87 ps over its first 25 ns at every
corner. Its strike runs and the whole-IP decks stay at 2 ps, because at 3 ps the output path through
clkmux and outbuf is 1 to 2 ps off a 1 ps run even with the drift taken out
(``doc/failures/sim-step-check.md``). The lock, cycles and switchover benches miss their targets. The
switchover bench now runs nine whole-IP transients a corner, and each whole-IP bench finds its own
codes first. The detector bench runs each strike from its own operating point, which will not scale
to 20 seeds. The whole sign-off run took 55.6 minutes on 8 cores (376 CPU minutes).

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
transient with the model and the limit) and ``jitter_slow.png`` (the jitter estimate by source).
