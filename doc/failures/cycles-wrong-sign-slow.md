# One wrong-sign pump cycle at slow

The cycles bench at slow (whole IP, schematic, band 15 at 0.305 V, pump code 11) judged 22 reference
cycles above the 2 ps dead band and found one whose pump charge opposed its phase error, so
lock_correction read 1 against 0. The loop sat at a 5.0 ps static phase error, against 2.5 ps at tt
and 0.5 ps at fast, so many of its cycles lie just outside the dead band, where the PFD and pump
offsets decide the sign as much as the error does. The 4.0 GHz lock point at slow moved into band 15
near the bottom of the control range with the strike sensor's load, where the pump's UP/DN mismatch
is largest.

The cause has not been analysed yet. The next step is to print each judged cycle's error and charge
from that run, and to compare with band 14 at the same corner.
