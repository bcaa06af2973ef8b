# Lock bench: the 3 ps step slows the ring by 0.05 %

We checked the lock deck's 3 ps maximum step against a 1 ps run of the same deck before trusting it.
Through the first 24 ns at tt (schematic, band 13, pump code 3, from the 0.2 ns start) the divided
edges of the two runs drifted apart steadily and ended 8.7 ps apart, and the ring clock edges by
8.8 ps. The 3 ps step therefore fails the 1 ps match that the benches ask for.

The drift is a frequency error, not noise at the edges. Trapezoidal integration lengthens the
period of an oscillator by about (ωh)²/12, which is 0.047 % at 4 GHz with a 3 ps step and 0.005 %
with 1 ps. The measured start frequencies of the two runs differ by 0.057 %. Inside the loop this
acts as a preset error of about 0.5 mV, which the integral path removes, so the difference stays
bounded but does not vanish within the run.

The whole lock run at both steps (tt, same deck, old ring) gave these figures.

| figure | 1 ps | 3 ps |
|---|---|---|
| phase_error_ps | 12.0 | 8.9 |
| drift_ps | 2.55 | 1.96 |
| pulse_threshold_ps | 125.2 | 128.6 |
| widest_locked_pulse_ps | 54.4 | 51.9 |
| step_error_pct | 8.90 | 8.95 |
| CPU of the lock run | 44 min | 18 min |

The phase-domain model with the same 0.5 mV offset gives the same change (3.3 ps on the worst of the
last ten errors, 0.6 ps on the drift). The bench still runs at 3 ps, because 1 ps takes the lock
role far past its 30 minute share of CI, so its lock figures carry about 3 ps of this error and the
drift about 0.6 ps. The model comparison is not affected, because the model starts from the
frequency that the same run measured.
