# Short half-period from the struck loop's own edge

The switchover bench (schematic, sign-off run before the mute) gave strike_half_min of 38.0, 35.1 and 42.6 % at tt, slow and fast, against the 40 % row. At every corner the shortest half-period came from the 5 fC strike that pulls ring node r1p of loop A down at the impulse sensitivity's null. At tt the strike starts at 2176.7 ps and clk_a falls at 2299.0 ps, about 26 ps early, so clk_a is high for 98.1 ps (39.2 %). The tile clock shows that pulse 188 ps later as a 95.0 ps high time (38.0 %), and the handover to loop B follows 1.74 periods after the strike. At slow clk_a is high for 92.5 ps and the tile for 87.8 ps, and at fast for 108.4 and 106.6 ps.

## Cause

We replayed the recorded clocks of the tt run through clkmux and outbuf alone (short deck, schematic, 1 ps step, sel and pol on A). The deck gives the same tile clock as the whole IP within 0.6 ps. The edges of the short high time are:

| node | edge before (ps) | early edge (ps) | high or low time (ps) |
|---|---|---|---|
| clk_a | 2200.9 | 2299.0 | 98.1 |
| f, behind the 20 kohm stage | 2235.2 | 2334.0 | 98.8 |
| s2, behind the 70 kohm resolve stage | 2296.3 | 2382.9 | 86.6 |
| q | 2305.1 | 2394.2 | 89.1 |
| a_d, tristate input | 2334.6 | 2427.4 | 92.8 |
| mix | 2346.7 | 2438.8 | 92.1 |
| clk_out | 2389.4 | 2484.6 | 95.2 |

A normal high time of 124.2 ps on clk_a is 117.5 ps at s2 and 126.6 ps at clk_out. The resolve stage's RC node has not settled after a short half-period, so the stage takes 12.2 ps off the short pulse against 6.7 ps off a normal one. The matched path therefore costs the short pulse about 5 ps against a normal half-period, but the pulse is already 39.2 % on clk_a at tt and 37.0 % at slow. The strike moves the ring's phase for good, and the first edge after it comes early. A matched path whose delay does not depend on the width would still pass the ring's own short half-period, and so would any retiming in the selector, because the struck loop drives the tile until the handover. An earlier run of this strike with older cells showed a 139 ps high time followed by a 73 ps low time (29.1 %). The present cells pass the pulse at about its own width, as the table shows.

## Fix

The struck loop's own clock flag now mutes that loop's inputs in clkmux until the healthy loop takes over. The selector raises mute_a from ckf_a while loop B is armed and healthy and the selection is not frozen (and mute_b likewise). In each clkmux input the decode rail's pass gate copy, between the buffers z and zr of the matched path, turns off while muted, and a clocked keeper holds zr. The tile then keeps its level from the flag until the handover, so the fault's own half-period stretches and every later half-period comes from the healthy loop's retimed edges. The selector still retimes on the healthy clock alone. Where its polarity rule picks a level other than the held one, the output moves at the switch, which lands with the healthy clock's edge.

The mux bench now raises the pump flags on every round trip and the clock flags as well on every fourth one, so it sweeps handovers from a live clock and from a held output. It leaves each held half-period out of its rows, as the switchover bench leaves out the fault's own, and prints the longest one as held_max_pct.

The pump flags do not mute, because a flipped PFD flop or a wide pump pulse leaves the clock clean and the flip rows need no held half-period. The freeze clears the mute, because a frozen selection cannot hand over and a muted loop would then leave the tile without a clock.

The mute must reach zr before the struck clock's first moved edge does, and it must show at the tile before the half-period that the switchover bench counts as the fault's own has ended. We reran the pull-down strike at the null with the internal nets saved (schematic, whole IP, 2 ps step). Times after the strike:

| event | tt (ps) | slow (ps) |
|---|---|---|
| ckf_a rises | 44.9 | 48.2 |
| mute_a rises | 57.5 | 64.8 |
| mute_an falls in clkmux, zr held | 61.7 | 70.5 |
| last edge through zr | 15.2 | 47.3 |
| first held edge at z | 138.9 | 168.5 |
| moved edge at z | 232.0 | 248.5 |
| fault reaches the tile (bench's path delay) | 188.6 | 229.9 |

The tile was held low from 92.3 ps (tt) and 145.7 ps (slow) after the strike until the handover, 343 and 344 ps later. From z to the tile takes about 76 ps at tt and 98 ps at slow, so the hold always covers the bench's own half-period when the flag comes within about 95 ps (tt) or 109 ps (slow) of the strike. A later flag may hold the next half-period instead, which the bench then counts. This applies to the pull-up strikes once the strike sensor catches them.

We stepped the mute across a clean edge of the replayed tt clock in 3 ps, 0.5 ps and 0.1 ps steps. The edge either passes, at most 1 ps late, or is held. Near the deciding instant zr shows a runt of up to 17 ps, which dies before a_d, and the tile shows no runt.

## Attempts

| attempt | design | bench and corner | figure |
|---|---|---|---|
| 1 | struck loop drives the tile until the handover | switchover, tt / slow / fast, schematic | strike_half_min 38.0 / 35.1 / 42.6 % |
| 2 | mute from the clock flag, held at zr in clkmux | switchover, tt / slow / fast, schematic | strike_half_min 48.0 / 45.6 / 46.9 % |

The figures of attempt 2 and the rows around it are below (schematic). The pull-up strikes set no flag yet, so they do not hand over, strike_switch stays at 8 periods and their figures cover 8 periods on loop A. The fix is judged on the pull-down strikes and on the flip.

| figure | tt | slow | fast |
|---|---|---|---|
| strike_half_min_pct (worst strike) | 48.0 | 45.6 | 46.9 |
| pull-down null, half_min_pct | 48.4 | 46.3 | 49.9 |
| pull-down peak, half_min_pct | 48.6 | 46.3 | 46.9 |
| strike_half_max_pct | 56.2 | 59.9 | 54.2 |
| pull-down periods, peak and null | 2.46, 1.74 | 2.64, 2.91 | 1.36, 2.08 |
| flip_periods | 2.52 | 2.83 | 2.43 |
| flip_half_min_pct, flip_half_max_pct | 48.8, 84.8 | 46.5, 81.9 | 49.8, 87.0 |
| mux half_min_pct, half_max_pct | 45.2, 98.1 | 42.0, 98.2 | 46.4, 97.2 |
| mux held_max_pct | 199.0 | 197.5 | 190.1 |

The held half-period of the pull-down strikes lasts 218 to 466 ps on the tile over the three corners. The cycles bench at tt gives 3.44 mW for the power row and no switchover in its strike-free run, as before the mute.

## With the pull-up strike sensor

We also ran the mute with the common-mode strike sensor of the note on pull-up ring strikes (its attempt 2) merged for a trial, on the switchover bench with its added pull-up strike on r1n (schematic). The trial merge is not part of these cells. Pull-up strikes then flag 42 to 62 ps after the strike, inside the 95 to 109 ps that the hold allows, and the tile is held until the handover as for the pull-down strikes.

| figure | tt | slow | fast |
|---|---|---|---|
| strike_periods | 2.46 | 2.91 | 8 |
| strike_half_min_pct | 48.4 | 46.3 | 43.3 |
| strike_half_max_pct | 51.7 | 53.6 | 50.8 |
| flip_periods | 2.53 | 2.88 | 2.43 |
| flip_half_min_pct, flip_half_max_pct | 48.8, 84.7 | 46.4, 81.9 | 49.5, 87.3 |
| flag after the strike, every strike (ps) | 47 to 51 | 52 to 62 | 42 to 48 |

At fast the pull-down strike at the null set no flag in the trial, although it flags with the present sensor (ckf_a 49.8 ps after the strike). Its short half-period then reached the tile at 43.3 % and the output stayed on loop A, so strike_switch read 8 periods there. Every other strike of the trial handed over.
