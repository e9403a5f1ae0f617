* model_dout: the model's DOUT transition energy, from one column's sense block and its output load
* The read bitlines stay precharged, so the pred select passes PRED to the output latch, and PRED set in the low
* phase reaches DOUT when the strobe opens the latch. A DOUT transition is then the latch, the output driver and
* its load; the select's own swing, which a read with a miss or a pred flip already pays, is measured apart
* (PRED moved with no strobe) and taken off. Each window runs from a falling clock edge to the next and takes the
* charge of the block's supply; PRED, the strobe and the precharge gate come from kit buffers on the bench supply.
* DOUT carries the core benches' load (sg13g2_inv_1 and 5 fF, tb/stimulus/core_loads.inc).
.include sg13g2_stdcell.spice
.include model_dout_loads.inc
.include ../../cells/precharge.sp
.include ../../cells/sense.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param tedge=50p
.param tpred='tclk/10'
.param tstrobe='0.5*tclk + 0.2*tclk'
.param wstrobe='0.15*tclk'

* supplies
vcore vdd 0 {vdd}
vbench vbench 0 {vdd}

* windows 0 to 7, window k from (k+1)*tclk: PRED 0 1 1 0 0 1 0 0, strobed in windows 0 to 4
* 1 and 3 move DOUT, 2 and 4 strobe an unchanged PRED, 5 and 6 move PRED alone, 7 is still
vstim_pred stim_pred 0 pwl(0 0 {2*tclk+tpred} 0 {2*tclk+tpred+tedge} {vdd}
+ {4*tclk+tpred} {vdd} {4*tclk+tpred+tedge} 0 {6*tclk+tpred} 0 {6*tclk+tpred+tedge} {vdd}
+ {7*tclk+tpred} {vdd} {7*tclk+tpred+tedge} 0)
vstim_predb stim_predb 0 pwl(0 {vdd} {2*tclk+tpred} {vdd} {2*tclk+tpred+tedge} 0
+ {4*tclk+tpred} 0 {4*tclk+tpred+tedge} {vdd} {6*tclk+tpred} {vdd} {6*tclk+tpred+tedge} 0
+ {7*tclk+tpred} 0 {7*tclk+tpred+tedge} {vdd})
vstim_lat stim_lat 0 pulse(0 {vdd} {tclk+tstrobe} {tedge} {tedge} {wstrobe} {tclk} 5)
vstim_latb stim_latb 0 pulse({vdd} 0 {tclk+tstrobe} {tedge} {tedge} {wstrobe} {tclk} 5)
vstim_low stim_low 0 0
xbuf_pred PL stim_pred vbench 0 sg13g2_buf_2
xbuf_predb PLB stim_predb vbench 0 sg13g2_buf_2
xbuf_lat LAT_EN stim_lat vbench 0 sg13g2_buf_2
xbuf_latb LAT_ENB stim_latb vbench 0 sg13g2_buf_2
xbuf_pchg PCHG_N stim_low vbench 0 sg13g2_buf_2

* the column's precharge and sense block, its bitlines held high
xpchg PCHG_N RBL0 RBL1 vdd precharge
xsense RBL0 RBL1 PL PLB LAT_EN LAT_ENB DOUT vdd 0 sense

* output load, as the core benches put it
xload_dout next_dout DOUT vbench 0 sg13g2_inv_1
cload_dout DOUT 0 5f

* DOUT low at the start
.ic v(xsense.latchb)={vdd} v(xsense.latch)=0

.save v(dout) v(pl) v(lat_en) i(vcore)
.tran 0.1n {9*tclk}

* charge of the block's supply over each window
.meas tran q_up integ i(vcore) from={2*tclk} to={3*tclk}
.meas tran q_held1 integ i(vcore) from={3*tclk} to={4*tclk}
.meas tran q_down integ i(vcore) from={4*tclk} to={5*tclk}
.meas tran q_held0 integ i(vcore) from={5*tclk} to={6*tclk}
.meas tran q_select_up integ i(vcore) from={6*tclk} to={7*tclk}
.meas tran q_select_down integ i(vcore) from={7*tclk} to={8*tclk}
.meas tran q_still integ i(vcore) from={8*tclk} to={9*tclk}

* DOUT follows PRED at each strobe and holds when none comes
.meas tran dout_up find v(dout) at={3*tclk}
.meas tran dout_held1 find v(dout) at={4*tclk}
.meas tran dout_down find v(dout) at={5*tclk}
.meas tran dout_held0 find v(dout) at={6*tclk}
.meas tran dout_unstrobed max v(dout) from={6*tclk} to={9*tclk}
.meas tran dout_errors param='(dout_up < vdd/2 ? 1 : 0) + (dout_held1 < vdd/2 ? 1 : 0) + (dout_down > vdd/2 ? 1 : 0)
+ + (dout_held0 > vdd/2 ? 1 : 0) + (dout_unstrobed > vdd/2 ? 1 : 0)'

* energies (the supply delivers negative current)
.meas tran e_select_fj param='-((q_select_up + q_select_down) / 2 - q_still) * vdd * 1e15'
.meas tran e_dout_fj param='-((q_up + q_down) / 2 - (q_held1 + q_held0) / 2) * vdd * 1e15 - e_select_fj'
.end
