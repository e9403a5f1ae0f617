* annpred bitcell hold SNM
.param vdd=0.9
.include ../cells/bitcell.sp

* hold: wordlines low, write and read bitlines high, pred low
vsupply supply 0 {vdd}
xcell 0 0 supply supply supply supply 0 supply supply 0 bitcell

xsnm xcell.q xcell.qb snm_probe
.include measure/snm_measure.inc
.end
