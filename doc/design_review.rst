Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the
plan. They worked concrete cases through it and kept only the faults they could show. A second reading
of the plan and the specification found five more cases (C1 to C5). This table keeps the result: the
failing case, how bad it is, what was changed, and which run shows it. A row whose run does not exist
yet names the pending row that stands for it in ``signoff/pending``. The first loop and the
revised plan were reviewed again later, and their findings follow the first two tables.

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
     - Each trial restarts the dividers, waits four clocks, clears the flags and only then judges
       the pulses. The loop model restarts with a random offset of 0 to T.
     - logic bench trial-resolution cases: targets 1.5 % either side of a band, restart offsets of
       -0.75T, 0 and T, all passing
   * - C2
     - The search leaves the target at a band's low end, and a 1 % drift with temperature or supply
       then puts it out of reach of both loops.
     - high
     - Search at a point about a quarter of the way up the range and size the span for drift. The
       vco bench now reports S, D and the drift, which is larger than S - D at every corner, so
       the loops must ride the drift in turn (a window comparator on Vctrl, not built yet).
     - vco bench drift figures (pending, ``case-band-drift``)
   * - C3
     - At cold start the logic's clock comes from the divider that its own search restarts.
     - high
     - Start the selected loop preset at band 5 and N = 16 with its dividers running, search the
       spare first, switch, then search the other. The selected loop is never restarted.
     - logic bench cold-start cases at the tt, slow and fast fits, all passing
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

Review of the first loop
------------------------

The first loop on transistors was read again as at a design review, with a few short runs to confirm
each case. Twelve faults came out of it (F1 to F12). The table gives the fix that was built and the
run or test that now covers it. Figures are from the schematic unless marked as model, and name
their bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The new polarity came from the sample alone, so a return from /B to A left a 37 ps (14.8 %)
       half-period at tt.
     - high
     - Each side of the selector toggles its polarity flop when the sampled faulty clock differs
       from the healthy clock's new level, so the output keeps its level from either starting
       polarity. Sel and pol are written together by every handover.
     - mux bench: 82 handovers A to B to A over a whole period, all four direction and polarity
       kinds, at tt, slow and fast (see the results table)
   * - F2
     - The terms that hand the output to the only armed loop were not gated by hold, so a disarm
       under hold moved the selection.
     - high
     - Every set term of the request latch, the lone-armed-loop terms included, is gated by the
       freeze. The logic never moves arm while the reference is away.
     - mux bench arm-under-freeze case at every corner; logic bench reference-loss cases
   * - F3
     - The strike half-period row was met by 0.3 points, two timings of one polarity were tried,
       and the output duty alternated 46.4 and 52.8 %.
     - medium
     - d2s restoring inverters resized (duty 50.05 to 50.32 % at 4 GHz, vco bench, all corners);
       output buffer duty 50.16 to 50.62 % (outbuf bench). The switchover bench strikes at the
       sensitivity's peak and null in both polarities, and r1n pushed up at the null. The
       sensor and the mute of S2 to S4 below close the strike rows.
     - switchover bench: strike_switch 2.46 / 2.65 / 2.33 periods, strike_half_min 48.8 / 46.8 /
       47.0 % (tt / slow / fast)
   * - F4
     - The pulse detector's threshold had 31 ps of margin and was never in circuit while a loop
       acquired.
     - high
     - Four copies of the PFD reset path on each side, 2.45 to 2.56 armed pulses over the corners.
       The lock bench runs the whole loop and arms it by the logic's lock count.
     - lock bench: no flag while armed at any corner (``doc/failures/pulsedet-threshold-margin.md``)
   * - F5
     - The slow corner reached only 4.09 GHz, 3.84 GHz with doubled wire loads.
     - high
     - Most of each ring node's load is now gate capacitance, whose oxide tracks device speed.
     - vco bench: 4.87 GHz at slow (4.83 GHz with wire_scale = 2), lowest band at most 2.22 GHz
       at every corner
   * - F6
     - The pump source lost 14 % at 0.47 V at slow.
     - medium
     - The reference device's drain is held at Vctrl by a second amplifier, so every unit copies
       it over the whole range.
     - pump bench: worst change over 0.25 to 0.5 V of 1.0 / 4.8 / 0.6 % (tt / slow / fast)
   * - F7
     - A pump scaled with N overshot 15 MHz at fast, and the code step was 20 to 25 %.
     - medium
     - A 2.5 µA unit and a table by N (code 11 at every N, 8.3 % to the next code).
     - model bench: 6.52 to 10.72 MHz and at least 64.1° over every corner and N (model)
   * - F8
     - The whole-IP benches ran pump code 15.
     - high
     - The cycles and switchover benches read the code from the register's table.
     - cycles and switchover benches (``rtl/pump_table.svh``)
   * - F9
     - The lock bench started from a tuned Vctrl with a stand-in for the pulse detector.
     - high
     - Codes and Vctrl from the bench's own characterisation by the logic's rule, the whole
       ``loop.sp``, about 160 ns.
     - lock bench: 13.7 / 11.0 / 7.9 ps worst error and 2.3 / 1.8 / 2.2 ps drift (tt / slow / fast)
   * - F10
     - The whole-IP cycles deck did not start at fast.
     - medium
     - Every whole-IP run starts powered up from a small bias solution with the dividers, Vctrl,
       two ring stages, the pulse-detector copies and the selector latches held, and a stalled
       start is tried again with Vctrl nudged.
     - cycles and switchover benches start and meet lock_count, lock_correction and lock_quiet at
       every corner (``doc/failures/wholeip-start.md``)
   * - F11
     - The measurement scripts passed a divider that stopped, and a run cut short.
     - high
     - Every reference edge is paired with its divided edge, the last compared edge lies within one
       reference period of the stop, and each script checks the run's real stop time and a
       minimum of judged cycles.
     - tests of measure.py, cycles.py, switchover.py, mux.py and the lock figures
   * - F12
     - Preset both held the pump and restarted the dividers.
     - high
     - ``restart`` is a port of its own, and the selected loop is never restarted.
     - logic bench (every step checks that the selected loop is not restarted)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A mid-range search point left no room at the slow corner.
     - high
     - The pump's preset level is 0.45 vdd, between 0.20 and 0.32 of the Vctrl range over the
       corners.
     - model bench (search share and lock room at each corner); logic bench band-search cases at
       every corner's fit. Open: the lock point's drift over temperature exceeds S - D
   * - P2
     - The switchover latency budget sat below the first loop's own measurement.
     - high
     - The handover is sampled after both edges of the healthy clock.
     - switchover bench: a 5 fC strike hands over in 2.46 / 2.65 / 2.33 periods (tt / slow /
       fast). Open: over four flip times a flipped PFD flop takes up to 3.06 / 3.53 / 2.66 periods
       (S5)
   * - P3
     - The reference's return could not complete under one shared hold.
     - high
     - hold_a, hold_b and freeze are separate set-dominant latches, cleared by release_a,
       release_b and thaw. The logic releases the spare first, arms it, thaws, and only then
       releases the other loop.
     - logic bench reference-return cases; mux bench freeze and release cases
   * - P4
     - The model started without the transistors' frequency error.
     - medium
     - The model starts from the phase and frequency error of the lock run's first divided periods.
     - lock bench: the model follows within 3.5 / 5.7 / 3.1 % of the step (tt / slow / fast)
   * - P5
     - The CPU budget did not close.
     - medium
     - The lock run at 3 ps, the whole-IP decks at 2 ps (the output path is 1 to 2 ps off at 3 ps);
       the mux bench sweeps the phase within one transient; the detector bench strikes 40 times in
       one transient; the model, lock and switchover benches run their independent runs side by
       side, and the lock bench measures only the ring points its own band search visits.
     - CPU time of each bench in the datasheet; ``.ci/run`` on a clean clone took 55.3 minutes on
       8 cores (364 CPU minutes), against 62 before

Review of the calibrated loop
-----------------------------

The first sign-off run of the calibrated loop left the jitter and both strike rows unmet. The
changes made for them were read again as at a design review, with a short run for each case,
because one of them departs from the plan's ring budget. Figures are from the schematic unless
marked as model, and name their bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The jitter estimate was 11.1 ps at slow (model). The replica OTA's white noise on vbn,
       about 45 nV/√Hz and flat to 130 MHz, gave 9.6 ps, and the ring cells' 2.8 fC of node
       charge gave 5.4 ps.
     - high
     - Reference, replica and OTA widened (OTA 24 times, replica and reference four ring stages
       wide). The ring stage carries twice the current and node capacitance, so a node holds
       5.5 fC at slow instead of the plan's 4 fC. The ring's noise is taken as the
       sensitivity-weighted sum over every node, which keeps the correlation of a device that
       drives both nodes of a stage (``doc/failures/model-jitter-node-correlation.md``).
     - model bench: 4.47 ps at slow (model estimate, band 13); vco bench range
       rows at every corner
   * - S2
     - A 5 fC strike that pushes a ring node up set no flag at any corner.
     - high
     - Each pair's common mode is compared with the ring's own mean, above and below, besides
       the both-low gate (``doc/failures/strike-pull-up.md``).
     - switchover bench strike_switch 2.46 / 2.65 / 2.33 periods, with r1n pushed up at the null
       added; detector bench (one ring, 16 timings in both polarities, one nominal sample)
   * - S3
     - The doubled node charge left the first common-mode sensor silent at tt and fast, because
       a 5 fC strike then moves a node by less than its swing.
     - high
     - A window of about 20 to 25 mV each side of the ring's mean, with 1.5 fF across each
       sensing resistor.
     - switchover bench strike_switch at every corner; detector bench, every 5 fC strike flagged at
       every corner (S10)
   * - S4
     - The struck loop's early edge reached the tile as a short half-period (38.0 / 35.1 /
       42.6 % at tt / slow / fast) before the handover.
     - high
     - The struck loop's clock flag mutes its input in clkmux while the other loop is armed and
       healthy, so the tile keeps its level until the healthy loop's retimed edge
       (``doc/failures/switchover-struck-edge.md``).
     - switchover bench strike_half_min 48.8 / 46.8 / 47.0 %; mux bench with clock flags on
       every fourth round trip (half-periods 42.0 % or more)
   * - S5
     - The flip row was judged at one flip time. Moved over the output period, the flipped flop
       hands over in up to 3.06 periods at tt and 3.53 at slow.
     - high
     - The switchover bench flips at four phases of the output period and keeps the worst.
       Not mended yet (``doc/failures/selector-flip-latency.md``).
     - switchover bench flip_switch; open in ``signoff/pending``
   * - S6
     - The model's ring strike used one node's swing, while a stage responds to its pair's
       difference.
     - low
     - φ = Γmax·Q/(2·Vswing·Cnode) (``doc/failures/lock-ring-strike-normalisation.md``).
     - lock bench model_ring_strike (stretch); tests/test_lock_figures.py
   * - S7
     - The lock and whole-IP decks had not been compared with a 1 ps run on the whole IP.
     - low
     - The lock run is at 3 ps with its preset raised by the coarse step's own frequency
       offset, within 0.9 ps of 1 ps over 25 ns at every corner. The whole-IP decks stay at
       2 ps, because at 3 ps the output path is 1 to 2 ps off (``doc/failures/sim-step-check.md``).
     - lock bench (prints vctrl_trim_mv); step comparison in the note
   * - S8
     - The sensor's coupling capacitors slowed the ring, so at slow band 15 gave 3.987 GHz at
       the search point, and the benches' copy of the band search called that a failed
       calibration while the logic ends on band 15 and locks.
     - medium
     - The benches' search follows the logic's rule. The ring cell and its replica run 9 % more
       current at the same swing and node capacitance, so band 15 gives 4.35 GHz at the search
       point at slow and 4.0 GHz locks in band 13 at every corner
       (``doc/failures/ring-slow-speed.md``).
     - tests/test_characterise.py; vco bench range_high 5.21 / 4.87 / 5.35 GHz; model and lock
       benches at every corner (band 13); model bench at slow with wire loads doubled (band 13,
       4.47 ps)
   * - S9
     - lock_correction read 1 at slow. The loop's zero-charge phase offset was +3.0 ps at slow
       (+1.4 and +1.0 ps at tt and fast), above the cycles bench's 2 ps dead band, because the
       pump's sink switch let go several picoseconds after the source switch: the DN drive's
       first stage had a minimum pull-up.
     - medium
     - That pull-up has 2 fins, so the sink switch lets go with the source switch. The offset is
       +0.3 ps at slow (a 2 ps-step copy of the offset deck) and -0.3 to -1.2 ps at tt and fast from Vctrl 0.30 to 0.40 V
       (``doc/failures/cycles-wrong-sign-slow.md``). The -1.9 ps left in the PFD from the div
       net's heavier load is not matched yet.
     - offset deck (``make blocks``); cycles bench lock_correction 0 of 14 / 18 / 15 judged
       cycles at tt / slow / fast
   * - S10
     - The detector bench struck while the strike sensor's reference levels were still settling
       from power-up (mlow 4 to 12 mV off), which lost or delayed pull-down flags at fast. Its
       exponential strike source, rising in 0.1 ps, delivered 4.90 to 5.09 fC depending on where
       the time grid fell.
     - medium
     - Every strike is placed in one shared transient after a 4 ns start, against the ring's
       measured phase, with the flags cleared between strikes; the bench fails if a sensor level
       is more than 0.5 mV off or the delivered charge more than 1 % off
       (``doc/failures/detector-shared-runs.md``). The lock and switchover strikes are now
       piecewise-linear currents that carry their charge exactly at any step.
     - detector bench: all 5 fC strikes flagged within 58 / 66 / 107 ps; tests/test_detector.py,
       tests/test_stimulus.py
   * - S11
     - The whole CI took 62 minutes against the 60 that P5 allows.
     - medium
     - See P5.
     - ``.ci/run`` on a clean clone, 55.3 minutes

Review of the calibrated loop at its hardest cases
--------------------------------------------------

The calibrated loop was read once more as at a design review: the cells, the benches and their
measurement code, the logic and its bench, the model and the jitter estimate, with short runs to
confirm each case. Nine faults came out of it (K1 to K9). K1 to K3 are mended here. K4 to K9 are
the work of the next steps of the plan, and their rows say which pending key stands for them until
then. Figures are from the schematic unless marked as model, and name their bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - The handover was judged away from its hardest phase. The switchover runs started loop B one
       stage (T/8) ahead of A, while two loops locked to one reference run within a few ps, and a
       flip leaves A there. A return from /B to A at slow held the output 253.6 ps (101.4 %),
       because the sample lags the healthy edge by 1 to 2 ps while the tile was high 131.0 of
       245.7 ps. The mux sweep's 6.1 ps steps met that window only by chance.
     - high
     - The switchover runs start both rings from the same held stages (B's lag 0.000 ps before
       the fault) and run the worst flip phase again with B at the loops' static phase spread
       either way (0.3 / 4.2 / 1.5 ps). The mux bench drives the selector with the corner's own
       ring replayed through each loop's d2s, and its close-ups step the offset 0.5 ps apart over
       both polarities within 15 ps of both coincidences (``make mux-close``). In clkmux the
       resolve stage's copy is split around the sample point's inverter. Each complement input
       passes two 4-fin inverters, sized with the real clock detector on each replayed clock. The
       mux bench's paths deck puts the four input paths within 2.4 ps of each other at every
       corner (234.3 ps through A and B, 236.3 ps through /A and /B at slow) and the tile's high
       time within 0.9 ps of T/2. The first sizing used two kit inverters in place of the
       clock detector, 24 fins on clk where the detector has 8, and left /B 12.9 ps slower than
       A in the whole IP at slow (``doc/failures/clkmux-complement-path-ip.md``). Open: the
       sample's lag is not yet set by design and the tristate cut-off is unchanged. The sample
       latch needs 17.7 to 19.5 ps from the old clock's crossing to the close of its pulse near
       like edges and 26.4 to 30.8 ps near unlike edges, so three attempts at a fixed later
       sample moved it unevenly and were taken out again
       (``doc/failures/selector-sample-lag-direction.md``). At slow a
       request that arrives as the sample closes can move sel 62 to 68 ps after the update pulse
       (33 to 47 ps otherwise) without pol, which gave a 31.0 % runt in an earlier sweep
       (``doc/failures/mux-sweep-runt-slow.md``), and the close-up near unlike edges from
       pol = 1 holds the output 100.5 % (``case-handover-sample-slow`` in ``signoff/pending``).
     - switchover rows at the loops' own phase and the spread: strikes 2.59 / 2.82 / 1.93 periods and flips
       1.71 / 2.48 / 1.58 at tt / slow / fast, half-periods 46.2 to 53.4 % (sign-off run); mux rows (coarse sweep)
       44.5 to 97.6 / 43.6 to 97.5 / 43.0 to 98.2 % (sign-off run); mux close-up near unlike edges from pol = 1 at slow 42.7 to 100.5 %
       (``make mux-close``, one of the four close-ups), all schematic
   * - K2
     - A tile clock that stops after the handover passed. The switchover and mux figures judged
       only spans between output edges, the quiet run counted only sel, and the rows divided by
       250 ps whatever the output's period.
     - high
     - Every run fails when its last output edge lies more than T/2 before the stop, and the open
       last span counts in half_max. The quiet figure counts every detector flag of both loops,
       both pump holds and the freeze as well as each move of sel. Each run checks its output
       period before the fault against N times the reference period (0.2 % in the switchover and
       mux runs, 0.25 % over the cycles run's ten reference cycles).
     - tests of the switchover, mux and cycles figures with an output forced low after the
       handover, a flag raised on the spare and clocks 1.7 % off frequency
   * - K3
     - A flipped PFD flop took 3.53 periods at slow. The chain from the flip to the request at the
       healthy side was 391 ps: a pulse detector threshold of 170 ps over the whole pulse, a
       116 ps coincidence window and the request latch. Only A's UP flop was flipped, at four
       phases.
     - high
     - The pulse detector times only the unmatched part of a pulse (UP and not DN, DN and not UP)
       against one copy of the PFD reset path, so its timing copy's delay is 33.5 / 45.5 ps at tt /
       slow (pfd bench) against about 4 ps of locked unmatched pulse, and it has 72 devices instead of
       156. The window is one RC stage between fast gates, 49.5 / 56.6 / 43.5 ps, against a 0.1 to
       0.3 ps skew of the two loops' flags when the reference stops (flip deck). The chain to the
       request is 212.9 ps at slow. The flip deck sweeps eight phases in half a period, both flops
       and both directions (``make flip``), and the whole-IP flips go at its worst phases.
     - flip deck 1.73 / 2.46 / 1.60 periods, worst of 32 cases; switchover flip rows 1.71 / 1.58 periods at tt / fast, and 1.93 to 2.48 periods in the slow runs that gave figures (sign-off run)
   * - K4
     - The strike sensor's trip levels sit 16 mV above the clean common-mode maximum at fast and
       12 mV below its minimum, while one comparator's input pair alone gives about 21 mV sigma
       at 15 mV a device, and each loop has eight. Most of 20 seeds would false-flag or miss. The
       clock detector's residue (about 7 to 9 ps sigma against its 31 ps filter) is the next
       most exposed.
     - high
     - Later work: an offset trimmed or auto-zeroed in clean lock, or a window with several sigma
       of room, and the detector's residue checked over the seeds.
     - a one-loop ring deck outside the detector bench tripped in clean lock on most samples at
       tt, slow and fast (schematic, ``doc/failures/strike-sensor-mismatch.md``); the 20-seed bench
       is not built; ``isetwin:spec:detector_quiet`` and ``isetwin:spec:detector_catch`` in ``signoff/pending``
   * - K5
     - The ring's slowest point is cold. At slow and -40 °C the vco deck's runs, sized from the
       slow corner's speed, ended before their third edge and gave no figure. Stretched, band 15
       spans 3.48 to 4.34 GHz there, 8.5 % above 4.0 GHz against the plan's 10 %, and at fast
       and 125 °C band 0 comes down to 2.34 GHz.
     - high
     - The range rows are now judged at -40 and 125 °C at every corner, and the vco deck sizes
       its runs from each band's frequency at its temperature (``doc/failures/vco-bench-cold-stop.md``). The ring's temperature
       coefficient and its 10 % to spare at both ends are later work.
     - vco bench at -40 and 125 °C at every corner: fmax 4.34 GHz at slow and -40 °C, fmin 2.34 GHz at fast and 125 °C (sign-off run); ``case-band-drift`` in ``signoff/pending``
   * - K6
     - divmux is glitch-free only between aligned clocks. At cold start A runs free at about
       163 MHz while B is locked, and divmux alone at tt left high phases after the switch from
       2004 ps down to 118 ps, 8 of 24 phases under 40 % of the reference period.
     - high
     - Later work: the old clock finishes its high phase before the new one is enabled, with a
       pass-over for a stopped old clock.
     - not yet run; ``divmux-unaligned`` in ``signoff/pending``
   * - K7
     - The logic can thaw onto a failed loop after a reference return, and a register write two
       clocks after another is cleared, leaving the tile at 4.0 GHz with the target reading 10.
     - high
     - Later work: thaw only once a locked spare is armed, decide the search when the tune is
       issued, and let a write win over the clear.
     - not yet run; ``logic-thaw-write`` in ``signoff/pending``
   * - K8
     - The logic bench's loop model is kinder than the circuit: its pulse threshold, restart
       offsets, holds at step boundaries and clipped Vctrl. A release of the selected loop at the
       return, planted on a copy, passed both reference cases while the output fell 2.8 %.
     - medium
     - Later work: thresholds and offsets from each corner's fit, pulses and holds inside the
       step, the pump's compliance in place of clipping, the output checked every step.
     - not yet run; ``logic-model-fidelity`` in ``signoff/pending``
   * - K9
     - The pump's .noise deck holds UP and DN on at DC, so the matching amplifier's input is set
       by leakage and its noise may drop out, while each resistor's thermal noise is counted
       twice.
     - medium
     - Later work: bias points from the operating point with the matching loop closed, and each
       source counted once, checked against onoise on a resistor deck.
     - not yet run; ``jitter-pump-noise`` in ``signoff/pending``
