Bitcell over its leakage budget at ff, 85 C
===========================================

Case: the first sizing of the bitcell (pull-downs 0.3u, pull-ups 0.15u by
0.3u, read data devices 0.3u, everything else 0.2u, NMOS at 0.13u) leaked
1.74 nA a bit at ff, 1.32 V, 85 C with the predictor set against the data,
against an array budget of 1.5 nA (the specification allows 2 nA). The parts
were 0.89 nA from the cell supply, 0.43 nA from the high write bitline and
0.43 nA from the precharged read bitline.

Cause: three NMOS paths leak in either data state (the off pull-down, the
access device on the low node, and the read wordline device whose data device
is on), each 0.42 to 0.52 nA. Lengthening the read wordline device, the usual
remedy, makes it worse in this kit: a 0.15u NMOS leaks 0.52 nA at 0.13u,
0.72 nA at 0.15u, 1.6 nA at 0.2u and 5.5 nA at 0.5u. The off current is
flattest and lowest near 0.2u wide (0.42 nA), below the 0.15u figure.

Fix: every NMOS is 0.2u by 0.13u, and the pull-ups are 0.15u by 1u (0.06 nA
instead of 0.24 nA at 0.3u). The cell now leaks 1.43 nA, and the whole array
with its replica column 1.45 nA a bit in both data states. The narrower data
device costs 13% of read current (RBL0 to 0.65 VDD in 0.72 ns instead of
0.63 ns at ss, 0.9 V, 0 C). A stacked read wordline device (two in series)
would bring the cell to 1.12 nA at 1.11 ns, at the price of a twelfth device
and twice the read wordline gate load; it is kept in reserve.
