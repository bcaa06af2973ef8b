# Switchover bench with both loops in phase

The first switchover deck started both rings from the same `.ic`, so loops A and B ran exactly in phase until the fault. The output then lined up with B from the start, and switchover_periods gave 0.2 periods for the flipped PFD flop although sel rose 0.52 ns (2.1 periods) after the flip (switchover bench, tt, schematic).

B now starts one ring stage (about 30 ps) ahead of A. A larger offset would be better, but the operating point only converges when the two held stages of a ring sit at the same level, which allows offsets of an eighth or a half of a period. That offset is still not always enough. The 5 fC strike at the plateau of r1p advanced A by about 28 ps and put it right on B, so switchover_periods read 1.63 periods while sel rose 0.63 ns (2.5 periods) after the strike (switchover bench, tt, schematic).

The post script therefore also takes the first output rising edge after sel has moved, which must come through B, and reports the later of the two. For the flip and the strike at the peak both give the same figure.
