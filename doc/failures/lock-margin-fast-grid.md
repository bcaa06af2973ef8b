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
