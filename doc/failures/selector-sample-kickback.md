# Sample latch kickback on the delay stages

In the first cut of the two-edge selector each side sampled the other side's first delay stage output (c1) directly. When a sample latch opened, its held node shared charge with c1 through the pass gate, and c1 edges of both loops moved by up to 20 ps near a handover (mux bench debug run, tt, schematic, clk_a fall at 2390.8 ps gave a c1 edge 20 ps early). The sampled instant then no longer matched the delay copy in clkmux, and the tile clock showed 49 and 59 ps half-periods at a return from /B to A.

Each side now drives the other side's latch from its own inverter (f_out), so the kickback stays off the stage. clkmux has the same inverter in its copy of the path.
