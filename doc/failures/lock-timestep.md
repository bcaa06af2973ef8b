# Lock bench: time step collapses at the reference input

The first lock runs at tt (schematic, one loop, 150 ns) stopped with "Timestep too small ... trouble with
node refin" at times where nothing moves on the reference, once at 3.7 ns and once at 121 ns. The named node
is only the first one in the list that failed the convergence test. The real cause was that some time points
need more than the default ten Newton iterations, so ngspice kept cutting the step instead of converging.
Starting from `uic` made it worse, because the PFD flops and the ring start from an inconsistent state.

Fix: the benches solve the operating point with `.ic` holding the chosen nodes instead of `uic`, and the
reference input carries 200 fF of pad and wire behind its 50 ohm source, which is closer to a reference
routed across a tile than a bare gate. That alone moved the failure from 3.7 ns to 121 ns. The node
tolerance is then raised from 1 uV to 10 uV (`vntol=1e-5`) and a time point may take 40 Newton
iterations (`itl4=40`). An 18 ns window that had failed at 16.6 ns ran clean with these options (lock
bench, tt, schematic), while the gear method failed at 1.6 ns. The 10 uV tolerance is far below any
threshold or swing in the loop.
