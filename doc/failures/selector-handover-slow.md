# Shortest handover half-period at slow

The mux sweep at slow (schematic, one nominal sample) gave 38.8 % for the shortest half-period, against the 40 % row, while tt gave 43.0 % and fast 45.7 %. The three shortest cases were returns to A at phases of B between 114 and 126 ps and at 248 ps, where an edge of the old clock falls within about 11 ps of the healthy clock's edge. The output showed that old edge about 27 ps late and then the healthy clock's next edge 97 to 103 ps later. The sample was right in each case.

## Cause

We traced it in a short deck at slow that holds the fault's phase against A fixed and steps B by 3 ps a handover through the same offsets (schematic, 2 ps step, as the bench). In the worst case the output returns from /B to A on a falling edge of A, and /B falls 6 ps before it. The sample sees /B after its edge, so pol goes from 1 to 0 and the output should keep the level /B has just taken. Times after the edge of clk_a:

| net | event | time (ps) |
|---|---|---|
| bn_d | old input falls | 150.7 |
| a_d | new input falls | 156.9 |
| pol, sel | fall | 158.9, 163.4 |
| dis_bn | old input's pmos off | 164.7 |
| en_a | new input's nmos on | 170.2 |
| dis_a | new input's pmos on | 183.6 |
| mix | rises | 198.0 |

A tristate takes about 20 ps from its input to the mix node at slow, so the old edge was cut off before it got through. The mix node then waited for the pmos of the new input, 19 ps after the old pmos went off, and clk_out showed a 97.1 ps half-period.

The gap comes from the decode. dis_bn is a NAND of sel and pol, so it rises as soon as the earlier of the two falls, through a parallel pmos. dis_a is a NAND of their complements, so it waits for the later one, one inverter more and a stacked nmos into 5 fins of tristate pmos. At slow a pmos also stops conducting well before its gate reaches mid-rail and starts only well after, which widens the gap further. The keeper holds the old level across it, and when the old clock's edge fell inside it, the output moved only when the new pmos came on.

## Fix

The true rails of sel and pol now pass an always-on pass gate that matches the complement's inverter, so every enable and disable starts from the same instant. The NAND gates that drive the tristate pmos have 4 fins of nmos, which brings the new pmos on sooner, and 1 fin of pmos, which lets the old one go a little later. The copy of the path in each clkmux input has a matching pass gate. It sits between two buffers, because in front of the decode gate its slow edge moved the tile clock's duty by 2.5 ps at slow.

In the short deck the same handover now gives a 107.1 ps half-period. The old pmos goes off at 174.6 ps and the new one comes on at 180.9 ps, 6.3 ps later instead of 18.9 ps, and mix rises at 193.4 ps.

The mux sweep then gives the figures below (schematic). The offsets that failed at slow now give 106.6 and 109.5 ps.

| corner | half_min_pct | half_max_pct | div_half_min_pct |
|---|---|---|---|
| slow | 42.6 | 98.1 | 48.9 |
| fast | 48.0 | 99.7 | 49.3 |
| tt | 45.8 | 99.0 | 49.1 |

## Attempts that did not work

Equal turn-off and turn-on by sizing alone (2-fin nmos in the decode's NOR gates and 4-fin nmos in its NAND gates) raised the shortest half-period to 39.2 % but the longest reached 101.1 % at slow.

Sampling the other clock one short stage earlier (f_out behind c0 instead of c1) moves the sampled instant well after the switch. In the short deck at slow the shortest half-period near the old offsets rose to 107 ps, but the sweep found other offsets between 144 and 162 ps that gave 34.5 % at slow and 37.0 % at fast, and a 111.3 % half-period at slow, so it was dropped.

## Open

The short deck also steps through offsets that the sweep does not reach. At slow, a return from /B to A that keeps pol at 1, with B rising 2 ps after A falls, holds the output for 253.6 ps (101.4 %), and it held it for 253.0 ps before the fix. The sample is taken only 1 to 2 ps after the healthy edge at slow, so when it misses an old edge that close, the output waits almost a whole period, and the tile clock's 128.7 ps high time adds the rest. A later sample with the switch kept where it is would cure it, but the one way we tried (above) broke other offsets.

Such a half-period lasts T − δ plus the tile clock's excess high time, where δ is the old edge's lag behind the healthy edge and is just larger than the sample's lag s. In the mux bench at slow the tile clock is high for 128.6 ps, 3.6 ps over T/2, so an old edge from about 2 to 3.6 ps after the healthy edge gives more than T. The sweep moves B by 6.1 ps a trip and meets that window only by chance. With the mute in clkmux it gave 98.2 % at slow, so it missed the window again. In the whole IP at slow the tile clock is high for 131.0 ps against 123.7 ps on clk_a (switchover bench's flip run before the flip, schematic), so the window there is about 6 ps wide and such a return could reach about 103 %. At tt and fast the tile is high for 127.4 and 126.3 ps against 124.2 and 125.4 ps on clk_a. The recorded loop clocks of the slow run, replayed through clkmux and outbuf alone, give 130.7 ps from 124.1 ps. The resolve stage's copy takes 5.4 ps off the high time, and the stages behind it add 12.0 ps, of which the decode gate's copy adds 4.3 ps, clkmux's output inverter 2.1 ps and outbuf 3.0 ps. The mux bench's kit inverters give the chain different edges, which is why its tile clock is closer to 50 %. Bringing the tile clock's duty at slow back to 50 % with the loop's own clocks at the input would close most of the window, and a sample about 5 ps later at slow would close the rest. Neither was tried yet.

## Outcome with the loops' own clocks

The mux bench now replays the corner's recorded ring into both loops' d2s, with the divider and the clock detector's input gates on each clock, and adds close-ups that step B through 15 ps either side of both coincidences with A. With those clocks the earlier circuit held the output for up to 267.4 ps (106.9 %) at slow, in a close-up that stepped B by 0.5 ps from pol = 0 and pol = 1 near like edges (schematic). The same close-ups put the sample 5.5 to 5.7 ps after the healthy edge near like edges at slow, 3.6 ps near unlike edges on a return to A, and about 2.8 ps before it near unlike edges on a handover to B, where seen and missed edges overlapped by 10 ps.

Two changes in clkmux followed. The tile clock's high time now stays within 1.1 ps of half a period at slow in the bench (`clkmux-tile-duty-loop-clocks.md`). A handover between a true and a complement input had added 14.5 ps to the spanning half-period, because the true clock's heavier load made its path slower, and two weak inverters on the complement inputs now take that out (`clkmux-true-complement-paths.md`). In the close-up from pol = 0 near like edges at slow the half-periods then lie between 114.9 and 244.5 ps (45.9 to 97.8 %), against 109.4 to 267.4 ps before, leaving out the 369.6 ps span of the polarity move below.

The whole mux bench at slow with both changes (schematic) gives the figures below. The sweep and the close-ups near like edges meet the rows. The close-ups near unlike edges do not.

| run | shortest (%) | longest (%) |
|---|---|---|
| coarse sweep | 42.4 | 98.0 |
| near like edges, from pol = 0 and pol = 1 | 45.4 | 97.9 |
| near unlike edges, from pol = 0 | 40.1 | 99.9 |
| near unlike edges, from pol = 1 | 9.5 | 100.1 |

At tt and fast only the close-up from pol = 0 near like edges was run (schematic). It gives 46.8 to 99.0 % at tt and 47.3 to 99.2 % at fast, with the sample 3.5 to 4.1 ps after the healthy edge and the tile clock high for up to 2.0 ps (tt) and 2.4 ps (fast) more than half a period on B, so the longest half-period keeps only about 2 ps of room there.

The 23.9 ps runt comes on a handover to B with A's edge 7.9 ps ahead of B's unlike edge, the same offset and size as before the path fix (24.1 ps), so the paths did not cause it. Near unlike edges on a handover to B the sample lies about 2.8 ps ahead of the healthy edge, and seen and missed old edges overlap over 10 ps of offset (the other three cases place it 3.6 to 5.7 ps after the edge with at most 1 ps of overlap). The sample's lag thus depends on the direction of the sampled clock's edge by more than 8 ps, while clkmux's copy assumes one lag. Setting that lag by design, equal for both directions of the sampled edge and above the loops' offset spread plus e, is the next step, together with the tristate cut-off and the shorter resolve stage, none of which is changed yet. A return to A also once moved pol without sel at slow (`selector-polarity-without-selection.md`).
