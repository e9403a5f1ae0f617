Power benches' two decks: three faults of their first runs
==========================================================

Case. The first `signoff sim` runs of power, power_n0 and their split forms at tt (2026-12-25) failed in
tb/run_power.py three times, each after the core's deck had run, so each cost a core deck's run.

1. The generator's deck stopped at "Could not find include file stimulus/predictor_loads.inc". Cause: the deck
   assembly (run_model.core_deck) wrote each included .inc file into the deck one level deep, so the include
   inside tb/predictor_dut.inc came in with its path relative to tb/ while ngspice ran in the run folder. Fix:
   includes are written in recursively, each relative path taken from the folder of the file that holds it, and a
   missing one fails (tests/test_run_model.py: a nested include, a missing nested include).

2. power_n0 stopped at "PRED bit 4 moves 2 times in the generator's deck and 1 times in the core's". Cause: the
   core's deck takes PRED from the case's reference, which ends with the case's last cycle, while the generator's
   deck, run a little longer so that the last read's DOUT is due before it ends, loads one more PRED at 110.9 ns,
   after the measured cycles end at 110 ns. Fix: pred_skew compares the edges before the measured cycles' end,
   the case's cycle count times the period (tests/test_run_power.py: edges after the end ignored, the end's known
   answer, too few clock edges failing).

3. The split decks stopped at "no such vector as 'i(vgroup_clock)'". Cause: the generator's deck saves only the
   vectors that it writes out, and the groups' rail currents were not among them. Fix: the grouped deck adds the
   groups' currents to the save line, and fails if the deck saves vectors but not the rail's current on a line of
   its own (tests/test_run_power.py).

The core's deck also gave PRED 0.4 ns after each falling clock pin, the synth netlist's clock-to-output; the routed
generator's PRED came 0.45 ns later (pred_skew_ns 0.454 in the first power_n0 run). tpred is now 0.85 ns.
