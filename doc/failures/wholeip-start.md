# Whole-IP and loop starts that stall

The whole-IP benches now find their own band and Vctrl on loop A's ring, run under hold so that the pump is off and Vctrl stays at its `.ic` value. Two kinds of start failure showed up in these short ring runs.

The operating point failed at tt for Vctrl held at 0.3473 V (band 13), after dynamic and true gmin stepping, source stepping and the transient operating point had all failed. The runs at 0.2800 V and 0.3667 V in the same band converged, and so did 0.3470 V. Holding the ring's other stage pair at vdd - 0.25 V instead of vdd - 0.3 V, gear integration, and moving the divider's reset `.ic` by 1 mV did not help. At fast, one ring run at 0.2972 V (band 9, 3 ps maximum step) stopped at 0.24 ns with "timestep too small" at the d2s node `ba`, which is the NaN stall seen before at larger steps.

Neither failure says anything about the circuit, and a start a fraction of a millivolt away gets through. So every ring run and every whole-IP run that stalls in either way is run again with Vctrl moved by +0.2, -0.2, +0.5 and -0.5 mV in turn, and the bench fails if none gets through. 0.5 mV is under 2 MHz of ring frequency. The benches print the Vctrl they used, and the bench log in the run folder lists every retry.

After the new selector, clock multiplexer and divided-clock multiplexer were merged, the same ring run at tt (band 8, 0.28 V) failed its operating point at every nudge, with rshunt of 1e9 or 1e14, without KLU, with more gmin and source steps, and with the bias nodes held. The mux cells were not even instantiated there, so only the order of the netlist had changed. Taking the pulse detector out of the loop made it converge, and so did holding its two delay copies of each chain and its flags at their rest levels (UP and DN low while the PFD is held in reset). The lock bench had found the same for its pulse detector. Every ring run and whole-IP run now holds them, with the node names read from the pulse detector's netlist.
