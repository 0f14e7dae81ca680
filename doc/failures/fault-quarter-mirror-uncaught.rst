Quarter-mirror fault not caught: the model bench gave up on a loop that never locks
=====================================================================================

The pump at a quarter of its current (the deliberate test bug in
tests/faults/pump_quarter_mirror.patch) is meant to fail the nominal bandwidth row. In the whole
signoff run of ``bash .ci/run`` on a clean clone of commit 7a5ea41 the faults check failed it: the
bandwidth row gave no value, so it did not go from pass to fail.

Cause
-----

The model bench printed the margins of the faulty pump (crossover 0.569 MHz at N = 8, 800 MHz,
smallest phase margin 36.1 deg) and then ran the control logic's cold-start and loss-of-reference
cases on the same fit. With a quarter of the current the loop never reached lock within the
cases' windows, so the logic runner printed its lock and relock times as inf. The bench read only
finite numbers, took those figures as missing, and exited with an error, and signoff then
discarded every figure of the run, the crossover with them.

Fix
---

The bench passes the logic figures through as the runner prints them, inf included, and fails
only when a figure is missing, repeated or not a number (tests/test_model_logic_lines.py). signoff
takes an inf as no value, so the cold-start row of such a run still fails, and the margins printed
before the logic cases stand.
