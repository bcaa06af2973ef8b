# Selector start-up state

The mux bench at first found hold set before any fault (schematic, tt). The hold latch has no reset of its own, and the operating point put it in the set state, which froze the request latch. In the isetwin ports the only way to clear hold is both releases high, so the logic must hold release_a and release_b high while it is in reset. The mux bench now does that for its first 0.3 ns, and arms loop A before loop B so that the request latch starts on A.

The operating point then failed with a singular matrix at the drain of a gate used as a capacitor (source, drain and body tied to vss) in the delay stages. Those capacitors are now load inverters with the same 8 fins of gate, and the selector no longer leaves the matrix singular. The mux bench still fails its operating point with only its kit inverters and sources left in it (tt), so every mux run starts from zero with `uic`, which is a power-up, and leaves 1.2 ns for the latches and flops to settle before the fault. The detector bench holds a vcobias, which does not start up from zero volts, and keeps its operating point.
