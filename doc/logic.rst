Control logic
=============

isetwin_ctrl (``rtl/isetwin_ctrl.sv``) sets the band, divider and pump code of both loops, decides when
each loop may fault or take the output (arm), and handles the selector's holds and freeze. It runs on
clk_ctrl, the selected loop's divided clock, so it keeps running when the reference is gone. One tuning
engine serves both loops, and a sequencer above it runs every change as the same swap: tune the spare,
arm it, hand the output over, then tune the other loop. The selected loop is never restarted and never
band-searched, because it clocks the logic and the tile.

Ports
-----

Every status input passes two synchronising flops on clk_ctrl. The reset (rst_n, active low) is
asserted asynchronously and released on the clock through two more flops.

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - meaning
   * - clk_ctrl, rst_n
     - in
     - logic clock (selected loop's divided clock), reset
   * - band_a, band_b [3:0]
     - out
     - band code of each ring, 15 is the fastest
   * - nsel_a, nsel_b [1:0]
     - out
     - divider code, N = 10, 12, 14, 16 for 0 to 3
   * - icp_a, icp_b [3:0]
     - out
     - pump code, from the pump table by the loop's N
   * - preset_a, preset_b
     - out
     - hold the pump and tie Vctrl to the search point
   * - restart_a, restart_b
     - out
     - restart the dividers and the PFD on the next reference edge (one clock)
   * - arm_a, arm_b
     - out
     - loop is locked and may fault or take the output
   * - clr_a, clr_b
     - out
     - clear the sticky detector flags while high
   * - swreq
     - out
     - ask for the spare, held until sel follows (the present selector has no such input)
   * - release_a, release_b
     - out
     - lift one loop's pump hold (one clock)
   * - thaw
     - out
     - lift the latch freeze (one clock)
   * - upw_a, dnw_a, ckf_a, upw_b, dnw_b, ckf_b
     - in
     - sticky detector flags of each loop
   * - sel, hold_a, hold_b, freeze
     - in
     - selection (1 is loop B), pump holds and latch freeze from the selector
   * - ref_div4
     - in
     - reference divided by 4
   * - lock
     - out
     - the selected loop is armed and clean, and the reference is there
   * - status [7:0]
     - out
     - the status register
   * - reg_addr [2:0], reg_wdata [7:0], reg_write
     - in
     - register write, taken on clk_ctrl
   * - reg_rdata [7:0]
     - out
     - register read, combinational from reg_addr

Registers
---------

The register port is synchronous to clk_ctrl. A bus from another clock domain must bring its writes
across itself.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - bits
     - reset
   * - 0
     - target
     - read, write
     - [1:0] N code. A write starts a frequency change and clears the calibration errors.
     - 3 (N = 16)
   * - 1
     - status
     - read
     - [0] lock, [1] sel, [2] arm_a, [3] arm_b, [4] reference lost or latch frozen, [5] busy,
       [6] calibration error A, [7] calibration error B
     - 0
   * - 2
     - error
     - read, write 1 to clear
     - [0] calibration error A, [1] calibration error B, [2] freeze seen, [3] fault seen on A,
       [4] fault seen on B, [5] hold_a and [6] hold_b as they stand (read only)
     - 0
   * - 3
     - bands
     - read
     - [3:0] band_a, [7:4] band_b
     - 0
   * - 4 to 7
     - pump table
     - read, write
     - [3:0] pump code for N = 10, 12, 14, 16
     - from ``rtl/pump_table.svh``

Normal operation
----------------

Cold start
~~~~~~~~~~

At reset both loops are preset at band 5 (SAFE_BAND) with N = 16, unarmed. release_a, release_b and
thaw are held high while reset is asserted, so the selector's pump holds and freeze, which power up
in no known state, start clear. The selector resets to loop A, which is preset but never restarted,
so clk_ctrl runs at band 5's search-point frequency over 16 (163, 170 and 155 MHz at tt, slow and
fast, model, from the committed fits). It must stay above about
80 MHz, because ref_div4 is a 62.5 MHz square wave, and sampled any slower it aliases into gaps
longer than the reference watch allows. Once ref_div4 has toggled for 32
clocks the sequencer tunes B at the target N. When B is locked it is armed, and the selector hands the
output to it because it is the only armed loop. A is then the spare. It is
released, searched, locked and armed. The cold-start cases settle 600, 687 and 580 reference periods
(2.4, 2.7 and 2.3 us) after reset at tt, slow and fast, on band 13 at every corner (logic bench,
committed fits).

Band search
~~~~~~~~~~~

The search holds preset on the loop, so the pump is off and Vctrl sits at the search point, a quarter
of the way up its range. Four sign-only trials, most significant bit first, keep each bit whose band
runs slow at the search point, so the search ends on the band just below the target there. The lock
point then lies between the search point and one band step above it.

Each trial sets the band and restarts the loop's dividers and PFD. The first divided edge after a
restart lands anywhere from 0 to one ring period after the reference edge, so we wait 4 clocks before
looking at the flags. Then four slots of 4 clocks follow. Each slot starts with one clock of clr and
is read in the second clock of the next slot, which is when the two synchronising flops have passed
it on. A slot that showed only wide UP pulses says slow, one with only wide DN pulses says fast, and a
slot with both keeps the previous answer. The last answer is the verdict, and no answer counts as
slow. With a restart offset of 0 to T, a slow loop never shows a wide DN pulse, while a fast loop's
error walks from the offset through zero to a wide DN pulse before the last slot ends when the
frequency error is above about 0.5 % at 2.5 GHz and 0.4 % at 4.0 GHz. That is 21 reference periods
after the restart, with a pulse threshold of twice the fits' 45 ps PFD reset pulse. A trial takes
about 25 clocks, 100 ns at 250 MHz. The same rule serves an early first edge (a negative offset),
because the last slot of a slow loop then shows UP alone. The bench places targets 1.5 % either side
of a band with the offset at -0.75 T, 0 and T, and the search ends on the right band every time.

If all four trials come back fast, band 0 itself is tried, and a fast verdict there is a calibration
failure, because the target then lies below band 0 at the search point. Band 15 running slow at the
search point is not a failure by itself, because the target may still lie in the upper part of band
15's range. The acquisition decides that case.

Acquisition and lock
~~~~~~~~~~~~~~~~~~~~

After the search the preset is lifted and the loop is restarted once more, so it closes from the
search point with a small phase error. The lock detector uses the same 4-clock slots. A slot with any
flag is a miss. Lock needs 8 clean slots in a row (32 reference cycles), and 4 misses among the last
8 slots take it away again. The loop is armed once it has stayed locked for 8 more slots, so a loop
still settling from the search point is not armed on a quiet stretch. One more clear goes with the
arm, so the loop is armed with clean flags. A flag raised in a slot's clear cycle is lost, so the
detector sees 3 of every 4 reference cycles. A loop that has not locked after 512 clocks has failed calibration. This is how a
target above band 15 shows up, since Vctrl then rails at the top of its range.

An armed loop's flags are never cleared by the lock detector, because the selector needs them sticky
to tell a lost reference from a single fault.

Frequency change
~~~~~~~~~~~~~~~~

A write to the target register starts a swap. The spare is disarmed, cleared, released and searched
at the new N, then locked and armed. The selector has no request input, so the logic then disarms
the selected loop, and the selector hands the output to the spare as the only armed loop, with the
usual retimed handover. swreq is raised as well until the synchronised sel shows the spare. The other
loop is then cleared, searched at the new N, locked and armed. The output only ever sees the
handover. The time from a write from N = 10 to N = 16 until the output is within 0.1 % of 4.0 GHz is
the row "2.5 to 4.0 GHz change to 0.1 %, band search included" of the datasheet's Loop parameters
(``isetwin.logicsim.retune_us``, model, run by the model bench on its own characterisation at each
corner).

Special cases
-------------

Fault on a loop
~~~~~~~~~~~~~~~

The selector moves the output when the armed selected loop faults. When the logic sees a flag on an
armed loop it waits until that loop is no longer selected, disarms and clears it, and restarts and
relocks it without a search when its band is still valid for the target N. It is then armed again.

Loss and return of the reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference counts as lost when the selector freezes the latch, or when ref_div4 has not changed for
8 clocks. The logic then drops lock, stops the engine and leaves arm, swreq and the releases as they
are. Because the freeze comes through two synchronising flops, a decision taken in the same two
clocks can still change arm once, which the selector ignores under the freeze.

The reference counts as back after 32 clocks of ref_div4 toggling, counted afresh from the loss. The
logic then disarms and clears both loops, releases only the unselected one, restarts it (or searches
it if it was mid-search) and arms it once locked. It then pulses thaw, and the selector hands the
output to the only armed loop with an ordinary retimed handover. Only after sel has followed is the
other loop released, restarted, relocked and armed. The loop that drives the tile never reopens its
pump onto the returned reference's arbitrary phase.

A freeze caused by a fault with the reference present (every armed loop faulting, for instance the
selected loop while the spare is being retuned) goes the same way, 32 clocks later.

Calibration failure
~~~~~~~~~~~~~~~~~~~

When the spare's calibration fails (band 0 fast, or no lock within 512 clocks) its error bit is set,
it is preset again and left disarmed, and the tile stays on the other loop. During a recovery the
other loop is then released, since nothing else can drive the tile, and relocked without a restart.
At cold start there is no other loop to fall back on, so the tile stays on A at the safe band with
lock low. A new write to the target register clears the errors and tries again.

Every tune waits for the selector to lift the loop's pump hold (hold_a, hold_b) after the release.
A hold that has not lifted after 127 clocks counts as a calibration failure of that loop.

Reset during a sequence
~~~~~~~~~~~~~~~~~~~~~~~

Both loops are preset at reset. The spare is whichever loop the selector does not hold, so a reset of
the logic alone, with B selected, tunes A first.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - meaning
   * - SAFE_BAND
     - 5
     - band of both loops at reset
   * - SETTLE_CYCLES
     - 4
     - clocks from a trial's restart to its first slot
   * - JUDGE_SLOTS
     - 4
     - slots of 4 clocks in a trial
   * - LOCK_SLOTS, UNLOCK_MISSES
     - 8, 4
     - lock after 8 clean slots, unlock at 4 misses in 8
   * - CONFIRM_SLOTS
     - 8
     - slots a loop stays locked before it is armed
   * - ACQUIRE_TIMEOUT
     - 512
     - clocks of acquisition before a calibration failure
   * - HANDOVER_TIMEOUT
     - 64
     - clocks for sel to follow swreq or thaw
   * - REF_TIMEOUT, REF_QUALIFY
     - 8, 32
     - reference lost after 8 clocks without a ref_div4 change, back after 32 with

Verification
------------

The logic bench (``benches/logic.py``, signoff bench ``logic``) builds the RTL with Verilator and runs
the cocotb cases in ``tests/logic/ctrl_cases.py``. Each case steps both loops of ``isetwin.loopsim``
one reference period at a time and clocks the logic on the selected loop's divided edges within the
step. The loop model takes its filter and propagation from ``isetwin.model``, its band curves and
fit check from ``isetwin.characterise``, and the bands, pump currents, filter and PFD reset pulse from
a fit file. Every restart draws an offset of 0 to one ring period from a fixed seed. The selector model
has the set terms of ``cells/selector.sp``: a handover from a faulting armed loop to a healthy armed
one, a lone armed B, A whenever B is unarmed, all gated by the freeze, and holds and freeze set while
every armed loop faults. Every case
also checks that no selected loop is restarted or released while held, and that arm does not move
while the reference is away. The Icarus test
``tests/logic/reset_tb.sv`` counts output bits that are X or Z in and after reset, at every register
address.

Results with the model bench's fits (``isetwin/fits/``). The bench takes a corner's committed fit
where there is one, and the stand-in (``tests/cases/standin_*.json``, made from the first loop's vco
figures) otherwise.

.. list-table::
   :header-rows: 1

   * - cases
     - count
     - result
   * - cold start at tt, slow, fast
     - 3
     - pass
   * - every ordered pair of N, 2.5 to 4.0 GHz and back
     - 13
     - pass
   * - band search to every band at tt, slow, fast
     - 48
     - pass
   * - trial resolution, ±1.5 % from a band, restart offset -0.75 T, 0 and T
     - 18
     - pass
   * - target above band 15 (cold start, change), below band 0
     - 4
     - pass
   * - reference lost in lock, mid-retune and during the cold start, then returning
     - 3
     - pass
   * - fault on the selected loop, fault on the spare
     - 2
     - pass
   * - reset during cold start, change, return and fault
     - 4
     - pass
   * - a reference loss, a fault on either loop or a reset at a random point of a change, 40 seeds
     - 40
     - pass
   * - lock detector with 2 and with 4 misses in 8 slots after lock
     - 2
     - pass
   * - register read-back
     - 1
     - pass

The bench prints logic.failures = 0 and logic.unknown_outputs = 0 over 138 cases, and takes about
60 s of CPU including the Verilator build.
