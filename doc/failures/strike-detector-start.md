# Detector bench fails its operating point on the doubled ring

With the ring stage doubled in current and node capacitance, the detector bench at fast stopped at its first run with "Transient op failed, timestep too small". Every strike run failed the same way, so each figure kept its initial value (16 misses of each polarity and 16 flags from the 0.3 fC strikes). The deck already held r0p and one node of the delay line at vdd, which had been enough for the old ring.

We did not look for a set of held nodes that converges at every corner. Every run of the bench now starts from the held values with uic, as the switchover bench does. The clock detectors stay cleared until 0.92 ns, so the ring has started before any flag counts. Each strike run starts from the same state, so the timings stay exact.
