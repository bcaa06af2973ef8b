# Frequency change stuck at the handover

Every frequency change in the logic bench timed out at the handover once the bench's selector model took the set terms of cells/selector.sp (stand-in tt fit, RTL in Verilator around the loop model). The spare was tuned and armed, but sel never moved, so the logic flagged a calibration error on the spare and left the tile at the old N.

The logic asked for the handover with swreq, but the selector has no request input. Its latch moves only on a fault of an armed loop, on a lone armed B, or to A whenever B is unarmed.

The logic now disarms the selected loop once the spare is armed, and the spare takes the output as the only armed loop with the usual retimed handover. swreq is still raised for a selector that has the input. All 13 frequency-change cases pass with it.
