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

Device counts are BSIM-CMG transistors, flattened. The whole IP holds 2,362 (830 a loop).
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
     - A 3.6 kΩ pedestal and a degenerated device on Vctrl set vbp through a copy of the load pair.
       A replica half-cell and an OTA set vbn.
     - tail 105 / 84 / 144 µA at 4 GHz (vco, tt / slow / fast)
   * - delaycell
     - 17
     - Slvt pair, symmetric loads, a fixed slvt gate capacitor and a 4-bit bank of 420 nm gates
       driven from the band lines on each output. The gate oxide tracks device speed, so the band
       set spans nearly the same range at every corner.
     - Vswing·Cnode 4.2 / 2.9 / 5.4 fC at 4 GHz (vco, tt / slow / fast)
   * - strike
     - 32
     - One ratioed gate for each delaycell, ORed into ``trip``. It trips on a node driven below its
       swing.
     - pull-up strikes are not caught (switchover, every corner)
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
     - threshold 128.7 / 171.9 / 101.2 ps, 2.57 / 2.58 / 2.59 times the widest armed pulse (lock,
       tt / slow / fast)
   * - selector
     - 408
     - Armed faults, a coincidence window, a request latch gated by the freeze, and set-dominant
       latches for hold_a, hold_b and freeze. The handover is sampled after both edges of the
       healthy clock, with the polarity that keeps the output's level.
     - window 77 / 93 / 64 ps (development deck, tt / slow / fast)
   * - clkmux
     - 204
     - Tristate 4:1 multiplexer with a keeper. Each input passes a copy of the selector's path from
       the sample to the decode, and the decode takes sel and pol on matched true and complement
       rails.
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

RESULTS_SECTION
