Model saw unknown inputs on every cycle
=======================================

Case. The first run of the predictor's bench around the core's model (tb/predictor_tb.sv)
reported unknown RE, WE or A from the model at every rising edge, DOUT stayed unknown, and
PRED went unknown after the first window, although the bench drove every input to 0 or 1.

Cause. The model tested its inputs with $isunknown({re, we}). Icarus Verilog 13 returns 1
for $isunknown of a concatenation even when every bit is known; on a single vector it is
right. A scratch module showed it: $isunknown({re, we}) = 1 with re = we = 0.

Fix. The model and the reset test tell an unknown or floating bit by the reduction XOR,
(^{re, we}) === 1'bx, which is x for any x or z bit. The bench then ran with no unknown
input, and the reset test's register checks use the same form.

Runs. make -s logic (its Icarus benches), before and after; scratch modules in Icarus.
