# PFD bench: no operating point at fast

The PFD bench (`benches/pfd.sp`) stops at fast before its first run, because its operating point
fails. Dynamic gmin, true gmin and source stepping each fail, and the transient operating point
then stops with a time step too small at node refin. The bench ran through at tt and slow.

| attempt | deck | figure (schematic) |
|---|---|---|
| 1 | pfd bench at fast, pulse detector timing the unmatched part | no operating point |
| 2 | the same deck as an operating point alone, with the four-copy pulse detector of the earlier design | no operating point |
| 3 | attempt 1 with `.ic` on the detector's copies at their rest levels | no operating point |

The earlier detector fails in the same way, so the cause lies in the rest of the deck (the
reference buffers, the counters and the pumps), not in the detector. The `.ic` of attempt 3 was
dropped. A powered-up start from `.ic` values with a ramped supply, as the mux and flip decks use,
has not been tried on this deck. The pulse detector's threshold at fast comes from the flip deck
for now.
