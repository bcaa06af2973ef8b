# Lock bench: the model's ring strike is twice the transistors'

A 0.3 fC strike on ring node r1p of the locked loop, timed on the node's falling mid-swing crossing,
moved the divided edge by -1.43 ps at tt and -2.00 ps at slow (lock bench, schematic, against a
clean run from the same start). The model, with Γmax = π/(Mη) and the fit's Vswing and Cnode, gave
-2.71 ps and -3.90 ps, so ring_strike_error_pct read 55 % at tt and 49 % at slow against 20 %.

The fit's Vswing is the swing of one node (r0p), and Cnode is the capacitance of one node. The ring
is differential, so a charge on one node moves the pair's difference by Q/Cnode against a
differential swing of twice Vswing, and half the charge is common mode that the stage rejects.
With the pair's swing the model's kick halves, to -1.35 ps at tt and -1.95 ps at slow, which is
within 6 % and 3 % of the transistors. The model is linear in so small a kick, so the halved figures
follow without another run.

Nothing is changed yet. The model and its fit must take the differential swing, or a strike on both
nodes of a pair must be modelled, before the row can be judged on this bench.

The filter strike read 22 % at tt and 20 % at slow. Its peak displacement agrees better (-2.14 ps
against -1.94 ps at tt, -1.74 ps against -1.82 ps at slow), so the difference lies in when the
displacement appears at the divided edges, not in its size.
