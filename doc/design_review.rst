Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the
plan. They worked concrete cases through it and kept only the faults they could show. A second reading
of the plan and the specification found five more cases (C1 to C5). This table keeps the result: the
failing case, how bad it is, what was changed, and which run shows it. A row whose run does not exist
yet names the pending row that stands for it in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With C2 = 0.5 pF and R at +20 %, the phase margin falls to 49° at 12 MHz once the reference
       sampling delay is counted.
     - high
     - The pump's unit current is a reference voltage across a resistor of the filter's kind, so
       Icp·R holds over the spread, and C2 = 0.3 pF (C1/C2 = 40).
     - pump bench (Icp against rscale); model rows bandwidth_low, bandwidth_high and phase_margin
       (pending until the model bench runs)
   * - R2
     - During band search the phase left over from the previous trial swamps the new frequency error,
       so a 3.5 GHz target ends 7 % low.
     - high
     - The counter samples ``restart`` on a reference edge into ``rstdiv``, which holds the TSPC, the
       counter and the PFD, so every trial starts from a reference edge with the flags cleared.
     - divider bench (restart timing); logic bench and retune_settle (pending)
   * - R3
     - Searching at mid-rail keeps a band that cannot reach the target for about 44 % of targets.
     - high
     - ``preset`` gates the pump and ties Vctrl to the low-frequency end, and the search keeps the
       highest band whose lowest frequency is below the target.
     - pump bench (preset level); logic bench (pending)
   * - R4
     - The handover samples the faulty clock while it moves and the select lands late, leaving a
       pulse of about 20 % of T.
     - high
     - The multiplexer's clock inputs pass through a copy of the retiming delay, and the healthy
       clock's polarity is chosen from a sample of the faulty clock just after the healthy edge.
     - mux bench over phase offsets; switchover rows
   * - R5
     - A fixed pulse-detector threshold leaves a 1.4x margin over the locked pulse at the slow corner.
     - medium
     - The threshold is a doubled copy of the PFD reset delay, so it tracks the locked pulse.
     - pfd bench: the threshold is 63.2 ps at tt, 1.45 times the locked pulse rather than 2 times,
       because the delay copies lack the real load on up and dn; detector_quiet (pending)
   * - R6
     - A 5 fC strike at the instant between advancing and retarding the phase gives no phase step, so
       the clock detector stays silent.
     - high
     - A strike sensor sits on every ring node and trips on a node driven well outside its swing.
       The tail is near 125 µA.
     - vco bench (strike sensor); switchover strike runs at the sensitivity's peak and null
   * - R7
     - The reference is lost while only one loop is armed, so no coincidence occurs and hold never
       sets. The spare's Vctrl runs away.
     - high
     - Hold sets when every armed loop faults within the window, one armed loop included, and gates
       every pump.
     - selector in the mux bench; refloss rows and the logic bench (pending)
   * - R8
     - The returning reference reopens the pump of the loop that drives the tile, and the output
       moves by 10 %.
     - medium
     - Each pump has its own release (``hold_a``, ``hold_b``). The logic releases the unselected loop
       first.
     - selector in the mux bench; logic bench (pending)
   * - R9
     - A whole-IP transistor run from a phase error takes about two hours.
     - medium
     - Runs from a phase error use one loop. Whole-IP runs start in lock and last a few reference
       cycles. Flops are compact own cells.
     - measured CPU time of each bench, in the datasheet

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The restarted divider's first edge is 0 to T late, so a band 0.5 % above target still shows
       only UP pulses after 16 cycles and the search keeps a band that cannot reach the target.
     - high
     - Each trial runs 60 reference cycles, the flags are cleared after 50, and the model starts from
       a random offset of 0 to T.
     - logic bench (pending, ``case-restart-offset``)
   * - C2
     - The search leaves the target at a band's low end, and a 1 % drift with temperature or supply
       then puts it out of reach of both loops.
     - high
     - Search with Vctrl at mid-range for the nearest band, and size the span for drift.
     - vco bench with the band fixed over temperature (pending, ``case-band-drift``)
   * - C3
     - At cold start the logic's clock comes from the divider that its own search restarts.
     - high
     - Start the selected loop at band 0 and N = 16 with its dividers running, search the spare first,
       switch, then search the other. The selected loop is never preset.
     - logic bench (pending, ``case-cold-start``)
   * - C4
     - A slow-resolving handover sample puts a runt on the output when the two loops' edges coincide.
     - high
     - The sample of the faulty clock is given 62 ps (0.25T) to resolve before sel and pol move, and
       clkmux's matched delay carries the same 62 ps, so either resolved value still lands on time.
     - mux bench, whose ten phase offsets include two where an edge of A meets the sample instant
   * - C5
     - A fault of the second loop 1 ns after the first sends the output back to the struck loop.
     - high
     - The detector flags are sticky until the logic clears them, so the first loop's fault is still
       present when the second one comes. Both armed loops then count as faulted, hold is set and the
       latch stays on B. No separate one-period timer is needed.
     - mux bench second-fault run (B faults 1 ns after A): sel stays 1 and hold is set
