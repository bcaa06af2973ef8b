# Selector start-up state

The mux bench at first found hold set before any fault (schematic, tt). The hold latch had no reset of its own, and the operating point put it in the set state, which froze the request latch. The selector now has three latches of this kind, the pump holds hold_a and hold_b and the freeze, each cleared by its own input (release_a, release_b, thaw). The logic must hold all three high while it is in reset. The mux bench does that for its first 0.3 ns, and arms loop A before loop B so that the request latch starts on A. The flops that give sel and pol start in any state, and the first handover to A sets sel. Any starting pol is legal, because every handover keeps the output's level whatever the old polarity.

The operating point then failed with a singular matrix at the drain of a gate used as a capacitor (source, drain and body tied to vss) in the delay stages. Those capacitors are now load inverters with the same 8 fins of gate, and the selector no longer leaves the matrix singular. The mux bench still fails its operating point with only its kit inverters and sources left in it (tt), so the run starts from zero with `uic`, which is a power-up, and leaves 1.2 ns for the latches and flops to settle before the first fault.

A whole-IP deck that starts in lock sets the request latch, the freeze and both holds clear through `.ic`. The nodes are xsel.req = 0, xsel.req_n = vdd, xsel.freeze_n = vdd, xsel.xfreeze.q = 0, xsel.hold_an = vdd, xsel.xholda.q = 0, xsel.hold_bn = vdd and xsel.xholdb.q = 0.
