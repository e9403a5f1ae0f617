Predictor bench waited for ever for a PRED load
===============================================

Case. The predictor's bench hung in its step that asserts reset between a window's last add
and PRED's load, and ran into its 1 ms watchdog (then 200 us).

Cause. That step waited for the rising edge and then read the bench's own load flag, which
the bench's reference sets at the same rising edge. Icarus ran the step before the
reference, so it read the flag as still clear on every edge, and the flag is cleared again
at the falling edge.

Fix. The step reads the flag 1 ns after the rising edge. The bench then ends after 35 us of
simulated time, with a reset before a load in each of the eight NSEL settings.

Runs. make -s logic (its Icarus benches), before and after.
