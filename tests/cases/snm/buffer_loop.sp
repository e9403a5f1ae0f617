* two buffers in a loop instead of two inverters
.param vdd=1

.subckt latch
bfeed_q drive_q 0 V = max(0, min(1, 4*(v(qb) - 0.375)))
rout_q drive_q q 10k
bfeed_qb drive_qb 0 V = max(0, min(1, 4*(v(q) - 0.375)))
rout_qb drive_qb qb 10k
.ends latch

xcell latch
xsnm xcell.q xcell.qb snm_probe
.include ../../../tb/measure/snm_measure.inc
.end
