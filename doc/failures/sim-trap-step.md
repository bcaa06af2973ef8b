# Transient runs need a 2 ps maximum step

Runs that hold the d2s driving the TSPC stop with "Timestep too small" at a 5 ps maximum step, at
repeatable times (284.4 ns in the ring and dividers deck, 0.4 ns in the whole IP, tt, schematic). The
node named in the message is only the first node in ngspice's list that no source sets. With ngspice's
debug output the failing point shows a singular matrix and NaN on every node, and every smaller retry
starts from that failed iterate, so no tolerance, iteration count, solver or integration method
recovered it. The failing step was always a fast clock edge landing on a clocked load (a clk edge with
the TSPC output, or `rstdiv` with a clk edge). With 5 ps steps 97 % of the points sit at the maximum,
so such an edge is crossed in three or four steps.

Leaving out the d2s's cross-coupled pair, using a different switch arrangement in the band bank,
turning off gate and GIDL currents, and tighter step control (`trtol`, `chgtol`) each only moved the
failure. Every lock, cycles and switchover deck therefore runs at a 2 ps maximum step, which costs
about 2.5 times the CPU of 5 ps. Restoring the last accepted solution before a retry would be a
simulator change, and none was made.
