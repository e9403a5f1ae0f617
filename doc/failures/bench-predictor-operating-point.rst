Predictor gates without a state at the operating point
======================================================

Case. The power bench (whole macro with the predictor's gates) at tt, and the
predictor_gates bench at ss, 0.9 V, 0 C, spent over 8 minutes in the operating
point: dynamic gmin stepping failed, then true gmin stepping ran on.

Cause. The benches started RST_N high and pulled it low a tenth of a cycle in, a
form that the image bench needs for the RTL run through d_cosim, which acts on an
edge. With RST_N high and no clock edge yet, every flip-flop and clock-gate latch of
the gate netlist has two solutions, and the solver has to find one for each of them.

Fix. tb/stimulus.py starts RST_N low unless ``--reset-edge`` is given (the image
bench alone), so the flip-flops are in reset at the operating point. predictor_gates
at ss then still needed source stepping, which converged in about two minutes.

Runs. power at tt and predictor_gates at ss, signoff sim; both runs were stopped before the fix.
