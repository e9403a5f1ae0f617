Image bench at fs: an hour and more in the operating point
==========================================================

Case. The image bench (the whole core with the predictor's RTL through d_cosim) at
fs, 1.32 V, 85 C, ran past 95 CPU minutes in one CI run, against 24 to 30 minutes
at tt, ss, ff and sf, and an earlier run at fs was stopped by a 75-minute limit. CI
as a whole then overran its two hours.

Cause. With ngspice's default sparse solver the operating point at fs failed by
direct iteration, by dynamic gmin stepping and by true gmin stepping, and went on
to source stepping over the whole macro (about 7600 devices); a six-cycle copy of
the deck at fs was still in source stepping after 13 minutes. At the other corners
dynamic gmin stepping converged.

Fix. Every simulation of the project runs on KLU (the options of signoff/annpred.toml).
With KLU the six-cycle copy at fs converged by dynamic gmin stepping and ran in
225 s; at tt the same copy took 237 s against 293 s on the sparse solver; on
column_mc sample 1 at ss KLU gave the same read margin to 1 uV. A tighter or looser
reltol was not taken: at reltol 1e-3 the read margin of the same column_mc sample
moved from 105 to 76 mV.

Runs. Six-cycle copies of the CI run's image decks at tt and fs and of column_mc
sample 1 at ss, run by hand in ngspice (scratch folders, not kept); the whole image
bench at fs on KLU, signoff sim (its figures are in the README's table).
