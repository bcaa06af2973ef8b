# Wrong-sign pump cycles at slow

## What was seen

The cycles bench (whole IP on the schematic, started in lock at 4.0 GHz with the divided clock 21 ps
behind the reference) judged one cycle at slow whose pump charge opposed its phase error, so
lock_correction read 1 against 0. That run locked in band 15 at 0.305 V. On the ring cells that lock
4.0 GHz in band 13 (0.348 V at slow) the row read 0, but only because the run ended before the loop
settled. Its last cycles read 4.27 ps with +0.037 fC and 3.51 ps with +0.008 fC, so the charge crossed
zero near +3.3 ps and any cycle between the 2 ps dead band and 3.3 ps would have pumped the wrong way.
The static_phase figure read 2.5, 5.0 and 0.5 ps at tt, slow and fast.

## Analysis

We measured the zero-charge offset on its own with the offset deck (benches/offset.sp). It drives one
loop's PFD exactly as the IP does: the reference comes through the pad, the reference buffer and the
other loop's load, and div comes from the real tspc and counter clocked at 4.0 GHz, loaded by the
divided-clock mux. The PFD drives the pulse detector and the pump at code 11, and Vctrl is held through
10 ohm on the filter. Each reference period is 2 ps shorter than the divided one, so one run sweeps the
phase error from -4 to +4 ps. The charge is read over 1 ns around each reference edge, as the cycles
bench reads it. The offset is the phase error (div behind ref is positive) at which that charge crosses
zero. A run takes 5 to 6 CPU minutes. The offset splits into the PFD's part, from the difference of its
ref-to-UP and div-to-DN delays and of its two reset edges, and the pump's part, which is the extra UP
width the pump needs for zero charge.

The first sweeps used the same deck with 2 or 3 ps between comparisons, N = 16, on the schematic at
a 1 ps time step:

| Corner | Vctrl | Offset | PFD part | Pump part |
|--------|-------|--------|----------|-----------|
| tt | 0.38 V | +1.4 ps | -1.6 ps | +2.9 ps |
| slow | 0.348 V | +3.0 ps | -2.4 ps | +5.4 ps |
| fast | 0.40 V | +1.0 ps | -1.2 ps | +2.2 ps |

The PFD's part is negative because div is slower than ref at the flop inputs. The div net carries
13 fins of gate (PFD, selection flop and gate of the divided-clock mux) against 6 on ref, and the UP
output carries more pump load than DN, so UP is reset about 1 ps later. The pump's part is the larger
one and has the other sign.

The pump was then driven alone by kit inverters with equal UP and DN pulses as wide as the PFD's reset
pulse (58, 44 and 35 ps). It needed 4.0 to 5.5 ps of extra UP width at slow over Vctrl 0.30 to
0.45 V, 2.3 to 2.7 ps at tt and 1.3 to 2.1 ps at fast. The current mismatch with both switches on is
only 8 to 77 nA (below 0.35 % of the 23 to 38 uA pump current), which over the reset pulse is worth
at most 0.2 ps. So nearly all of the pump's part is switch timing. The DN switch is driven through two
stages (dnm, then dns) and its release is slowed in both: by the long Ndi, as intended, and by the
minimum pmos Npda that lifts dnm, which was not. The sink switch therefore let go several
picoseconds after the source switch, and every locked cycle removed more charge than it added.

## Attempts

Each line is one change to the original pump, measured with the pump alone at slow, 0.348 V, 58 ps
pulses, then in the offset deck where noted.

| Change | Pump alone | Offset deck, slow 0.348 V |
|--------|------------|---------------------------|
| none | +4.2 ps | +3.0 ps |
| Ndi l=20n | +3.7 ps | |
| Npdi 2 fins (slower DN turn-on) | +1.9 ps | |
| Npdi 1 fin | -1.6 ps | |
| Npda 2 fins | +1.3 ps | +0.27 ps |
| Npda 3 fins | -0.4 ps | -0.99 ps |
| Npda 4 fins | -1.6 ps | |

Driven alone, the pump with any change that brings it near zero at slow falls with Vctrl at tt and
fast, by 1.1 to 2.5 ps from 0.30 to 0.45 V, against 0.4 to 0.8 ps for the original pump. The offset
deck does not follow that slope, as shown below.

## Fix

Npda has 2 fins, so dnm rises about as fast as it falls through its 2-fin stack, and the sink switch
no longer lets go after the source switch. The offset deck on the schematic at code 11 reads:

| Corner | Vctrl | Offset | PFD part | Pump part | Offset over the whole period |
|--------|-------|--------|----------|-----------|------------------------------|
| tt | 0.30 V | -1.20 ps | -1.90 ps | +0.69 ps | -1.00 ps |
| tt | 0.35 V | -0.80 ps | -1.90 ps | +1.10 ps | -0.57 ps |
| tt | 0.40 V | -0.29 ps | -1.91 ps | +1.62 ps | -0.02 ps |
| slow | 0.348 V | +0.27 ps (see below) | -2.54 ps | +2.81 ps | +0.54 ps |
| fast | 0.30 V | -1.09 ps | -1.51 ps | +0.42 ps | -0.94 ps |
| fast | 0.35 V | -0.78 ps | -1.52 ps | +0.73 ps | -0.61 ps |

The slow row comes from a copy of the offset deck run at a 2 ps step with its clock shift set by
hand, not from the committed deck, which was not run at slow after the fix. The cycles bench at slow
below agrees with it.

At tt the offset rises by about 1 ps from 0.30 to 0.40 V. It misses the 1 ps aim by 0.2 ps at tt and 0.1
ps at fast at 0.30 V. The PFD's part stays at -1.9 ps over that range. A faster div edge would shrink it
and lift every figure, slow's +0.27 ps with them, so it has not been tried yet.

The pump alone is a poor guide to other Vctrl. From 0.35 to 0.40 V at tt it falls by 0.6 ps, while
the pump's part in the offset deck rises by 0.5 ps. We take the reason to be the PFD's UP and DN
edges, which are slower than the kit inverters', but have not checked it. Only the offset deck's
figures are quoted here. The reset pulse, the pump current and the filter are unchanged.

## Check on the cycles bench

The cycles bench at slow on the fixed pump (schematic, band 13, 0.348 V, code 11) met every row it
judges: lock_count 0, lock_correction 0 with 18 judged cycles, lock_quiet 0 and 6.63 mW. The static
phase over the last five cycles fell from 5.6 to 3.0 ps, and the charge now runs down to zero with
the error. The last two cycles of loop A read 1.49 ps with +0.047 fC and 0.56 ps with +0.011 fC, and
loop B's last read 0.83 ps with +0.010 fC, so the charge crosses zero at +0.3 to +0.6 ps. The dead band
of 2 ps now leaves about 1.4 ps of margin at slow.

At tt (band 13, 0.333 V) the same bench met every row too: lock_count, lock_correction (14 judged) and
lock_quiet 0, 8.72 mW, and a static phase of 0.22 ps over the last five cycles.
