Predictor RTL clocked twice through d_cosim
===========================================

Case. The image bench at ss, 0.9 V read every word back correctly but counted 9
cycles whose PRED differed from the window average (pred_errors = 9), while the
predictor's gate netlist, given the same reads in predictor_gates, had none, and the
RTL passed its own Icarus bench.

Cause. The adc_bridge that carries CLK into the RTL had in_low at 0.45 VDD and
in_high at 0.55 VDD, and gives an unknown value between them. When a time step of
the analog solution fell inside that band, the RTL saw CLK go from 0 to x and then
from x to 1: two rising edges, so the read flag and the sum were clocked twice and
a read was added twice. A scratch deck with the RTL alone through d_cosim on the
image case's reads showed it (2 errors at ss), and a waveform dump of the RTL showed
the double edge.

Fix. The bridge has one threshold, at half supply (in_low = in_high = 0.5 VDD).
The same scratch deck then gave no error.

Runs. image at ss (signoff sim) before the fix; scratch deck of the RTL through
d_cosim, before and after; the image results after the fix are in the README.
