# Logic stuck or early on the reference's return

Two faults of isetwin_ctrl showed up in the logic bench's reference-loss cases (stand-in tt fit, RTL in Verilator around the loop model).

In the first, the tile never recovered. The loss test looked at the selector's freeze, and the freeze stays set during a recovery until the logic thaws it. So each recovery step saw the freeze, took it for a new loss and went back to waiting. We now count the freeze as a loss only outside the first half of a recovery (prepare, tune the spare, hand over, rescue), where it is expected.

In the second, both loops were disarmed three steps after the reference stopped, with the reference still missing. The freeze reached the logic before the ref_div4 watch had timed out, and the wait for the reference saw the old qualification (32 good cycles) and left at once. Entering the wait now clears the qualification, so the reference must run for 32 fresh cycles before the recovery starts.

Both cases pass since ("reference lost in lock and returning", "reference lost mid-retune and returning").
