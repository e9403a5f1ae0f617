* ideal latch with no vdd parameter
.subckt latch
bfeed_q drive_q 0 V = max(0, min(1, 4*(0.625 - v(qb))))
rout_q drive_q q 10k
bfeed_qb drive_qb 0 V = max(0, min(1, 4*(0.625 - v(q))))
rout_qb drive_qb qb 10k
.ends latch

xcell latch
xsnm xcell.q xcell.qb snm_probe
.include ../../../tb/measure/snm_measure.inc
.end
