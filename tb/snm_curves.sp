* annpred bitcell hold butterfly, for the datasheet's plot
* The snm deck's cell and measure, with the two curves written out; no row runs it.
.param vdd=0.9
.include ../cells/bitcell.sp

* hold: wordlines low, write and read bitlines high, pred low
vsupply supply 0 {vdd}
xcell 0 0 supply supply supply supply 0 supply supply 0 bitcell

xsnm xcell.q xcell.qb snm_probe
.include measure/snm_measure.inc

* qb against q with q forced, then q against qb with qb forced
.control
wrdata snm_curves.dat v(xsnm.sense_q) v(xsnm.sense_qb)
.endc
.end
