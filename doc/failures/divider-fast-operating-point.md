# Divider operating point at the fast corner

The divider bench failed at the fast corner before the first time point. The operating point came back as nan on every node, while tt and slow converged (divider bench, schematic). The counter alone with ideal sources showed the same failure at fast for most input states.

The cause is the stacked devices in the counter flops. In the clocked inverters the node between the two series devices only sees leakage, and at -40 C that leakage is tiny. The OSDI BSIM-CMG devices get no gmin from ngspice, so the matrix is close to singular and gmin and source stepping both fail.

We set `.options rshunt=1e9` in the bench. The operating point then converges at fast (divider bench, schematic). A 1 Gohm shunt on a node of about 0.5 fF has a time constant near 0.5 us, so no edge or dynamic node in the run is affected. Any deck that holds the counter at the fast corner needs the same option.

With the operating point fixed, the fast run still stopped with "timestep too small" at a kit inverter drain node (divider bench, schematic, 5 ps step cap). Capping the step at 2 ps fixed it. This roughly doubles the bench's CPU time.
