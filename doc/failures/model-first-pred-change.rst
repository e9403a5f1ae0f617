Model lost the first PRED change
================================

Case. The model's known-answer test (tests/test_model.py) counted 0 pred-line flips for a
PRED change from 00 to 03, against the 4 it should count (two bits, two columns each).

Cause. The model counts flips on each change of PRED against the value it saw last, which
starts unknown. The bench set PRED at time 0 by its declaration, before the model's flip
counter waited on PRED, so the counter had no event and kept the unknown value; the change
to 03 was then a change from unknown, which counts none.

Fix. At each rising edge the model takes PRED as its last value if that is still unknown,
so a PRED set before the counter first waits is known by the first read. The test then gave
4 flips and the known energy.

Runs. python3 -m pytest -q tests/test_model.py, before and after.
