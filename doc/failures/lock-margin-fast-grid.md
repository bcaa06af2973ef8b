# Lock bench pulse margin at fast

With the pulse detector timing only the unmatched part of a pulse, the lock bench reads the widest
armed unmatched part from the saved waveform. At fast every armed unmatched part was shorter than
the run's 3 ps time step and fell between two saved points, so the widest read zero and the margin
(threshold over widest) was infinite. The bench stopped after printing its lock figures (2.37 ps,
drift 0.63 ps, sign-off run, schematic), and lock_corners, lock_corners_held and model_agreement
had no fast value.

The widest armed unmatched part is now taken as at least the largest time step while armed, and
the step is printed as unmatched_resolution_ps. The change was not rerun at fast yet and has no
test of its own.

The sign-off run's fast lock table, judged again by the present code, gives a widest armed unmatched
part of 3.0 ps (the step), a threshold of 27.7 ps and a margin of 9.2, with 2.37 ps, 0.63 ps of drift
and 2.96 % model agreement (schematic). The present start runs at fast give that run's start frequency
and first divided edge to the last bit, so the lock run's deck is the same, and at tt and slow its
table came out byte for byte equal when run again. `tests/test_lockrun_starts.py`
checks the floor on a synthetic run, with an armed pulse under the step and one of 12 ps.
