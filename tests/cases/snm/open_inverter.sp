* latch whose inverter into qb is missing, so qb floats
.param vdd=1

.subckt latch
bfeed_q drive_q 0 V = max(0, min(1, 4*(0.625 - v(qb))))
rout_q drive_q q 10k
cload_qb qb 0 1f
.ends latch

xcell latch
xsnm xcell.q xcell.qb snm_probe
.include ../../../tb/measure/snm_measure.inc
.end
