* ideal latch, the inverter into qb switches early: lobes 295 and 395 mV
.param vdd=1

* qb = f(q) falls from 1 at 0.275 V to 0 at 0.525 V, q = g(qb) from 0.375 V to 0.625 V
.subckt latch
bfeed_q drive_q 0 V = max(0, min(1, 4*(0.625 - v(qb))))
rout_q drive_q q 10k
bfeed_qb drive_qb 0 V = max(0, min(1, 4*(0.525 - v(q))))
rout_qb drive_qb qb 10k
.ends latch

xcell latch
xsnm xcell.q xcell.qb snm_probe
.include ../../../tb/measure/snm_measure.inc
.end
