* model_dout: the model's DOUT transition energy, from one column's sense block and its output load
* The read bitlines stay precharged, so the pred select passes PRED to the output latch, and PRED set in the low
* phase reaches DOUT when the strobe opens the latch. A DOUT transition is then the latch, the output driver and
* its load; the select's own swing, which a read with a miss or a pred flip already pays, is measured apart
* (PRED moved with no strobe) and taken off. Each window runs from the middle of a low phase to the next, so that
* it holds a whole strobe, and takes the charge of the block's supply; everything else is on the bench supply.
* The strobe is the control's own, as in the sense deck (tb/model/sense.sp): LAT_EN and LAT_ENB from its drivers,
* opened by the replica bitline, a kit buffer edge once the clock pin is high, and closed by the falling clock
* edge, with the gates of the other 15 sense blocks and the wire along the array on the two lines, so that the
* latch meets their real edges. DOUT carries the core benches' load (sg13g2_inv_1 and 5 fF,
* tb/stimulus/core_loads.inc).
.include sg13g2_stdcell.spice
.include model_dout_loads.inc
.include ../../cells/control.sp
.include ../../cells/precharge.sp
.include ../../cells/sense.sp
.include ../../cells/wires.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p
.param twindow='0.25*tclk'
.param tpred='0.3*tclk'
.param tstrobe='0.15*tclk' $ replica bitline edge after the clock pin: the strobe near a read's, 1.8 ns at 1.2 V

* supplies
vcore vdd 0 {vdd}
vbench vbench 0 {vdd}

* windows 0 to 7, window k from (k+1)*tclk + twindow, its clock pin rising at (k+1.5)*tclk:
* PRED 0 1 1 0 0 1 0 0, read and strobed in windows 0 to 4
* 1 and 3 move DOUT, 2 and 4 strobe an unchanged PRED, 5 and 6 move PRED alone, 7 is still
vstim_pred stim_pred 0 pwl(0 0 {2*tclk+tpred} 0 {2*tclk+tpred+tedge} {vdd}
+ {4*tclk+tpred} {vdd} {4*tclk+tpred+tedge} 0 {6*tclk+tpred} 0 {6*tclk+tpred+tedge} {vdd}
+ {7*tclk+tpred} {vdd} {7*tclk+tpred+tedge} 0)
vstim_predb stim_predb 0 pwl(0 {vdd} {2*tclk+tpred} {vdd} {2*tclk+tpred+tedge} 0
+ {4*tclk+tpred} 0 {4*tclk+tpred+tedge} {vdd} {6*tclk+tpred} {vdd} {6*tclk+tpred+tedge} 0
+ {7*tclk+tpred} 0 {7*tclk+tpred+tedge} {vdd})
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vstim_re stim_re 0 pwl(0 0 {0.5*tclk+thold} 0 {0.5*tclk+thold+tedge} {vdd}
+ {5.5*tclk+thold} {vdd} {5.5*tclk+thold+tedge} 0)
* the replica bitline falls in each read and is back high in the low phase, as its precharge leaves it once the
* latches are closed
vstim_rblr stim_rblr 0 pulse({vdd} 0 {1.5*tclk+tstrobe} {tedge} {tedge} {0.6*tclk-tstrobe} {tclk} 5)
vstim_high stim_high 0 {vdd}
vstim_low stim_low 0 0
xbuf_pred PL stim_pred vbench 0 sg13g2_buf_2
xbuf_predb PLB stim_predb vbench 0 sg13g2_buf_2
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2
xbuf_re RE stim_re vbench 0 sg13g2_buf_2
xbuf_we WE stim_low vbench 0 sg13g2_buf_2
xbuf_a A stim_high vbench 0 sg13g2_buf_2
xbuf_rblr RBLR stim_rblr vbench 0 sg13g2_buf_2
xbuf_pchg PCHG_N stim_low vbench 0 sg13g2_buf_2

* control, on the bench supply
* Whole, as the sense deck takes it, since its LAT_EN and LAT_ENB drivers are devices of control, not a subcircuit.
* Its own precharge line is left to itself (PCHG_CTL): the bench holds the column's precharge on.
xcontrol CLK RE WE A A A A
+ RBLR AL0 AL1 AL2 AL3 DGATE DGATEB
+ RD_EN WR_EN WD_EN PCHG_CTL LAT_EN LAT_ENB vbench 0 control
xwires_control PCHG_CTL LAT_EN LAT_ENB WD_EN DGATE DGATEB 0 wires_control
* the other 15 sense blocks' latch gates on LAT_EN and LAT_ENB (cells/sense.sp: XMinn2 and XMfbp2 on LAT_EN,
* XMfbn2 and XMinp2 on LAT_ENB), as in tb/column_slice.inc
XMcols_laten_n 0 LAT_EN 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XMcols_laten_p vbench LAT_EN vbench vbench sg13_lv_pmos w=3u l=0.13u ng=15
XMcols_latenb_n 0 LAT_ENB 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
XMcols_latenb_p vbench LAT_ENB vbench vbench sg13_lv_pmos w=7.5u l=0.13u ng=15

* the column's precharge and sense block, its bitlines held high
xpchg PCHG_N RBL0 RBL1 vdd precharge
xsense RBL0 RBL1 PL PLB LAT_EN LAT_ENB DOUT vdd 0 sense

* output load, as the core benches put it
xload_dout next_dout DOUT vbench 0 sg13g2_inv_1
cload_dout DOUT 0 5f

* DOUT low at the start
.ic v(xsense.latchb)={vdd} v(xsense.latch)=0

.save v(dout) v(pl) v(clk) v(lat_en) v(lat_enb) i(vcore)
.tran 0.1n {9*tclk+twindow}

* charge of the block's supply over each window
.meas tran q_up integ i(vcore) from={2*tclk+twindow} to={3*tclk+twindow}
.meas tran q_held1 integ i(vcore) from={3*tclk+twindow} to={4*tclk+twindow}
.meas tran q_down integ i(vcore) from={4*tclk+twindow} to={5*tclk+twindow}
.meas tran q_held0 integ i(vcore) from={5*tclk+twindow} to={6*tclk+twindow}
.meas tran q_select_up integ i(vcore) from={6*tclk+twindow} to={7*tclk+twindow}
.meas tran q_select_down integ i(vcore) from={7*tclk+twindow} to={8*tclk+twindow}
.meas tran q_still integ i(vcore) from={8*tclk+twindow} to={9*tclk+twindow}

* DOUT follows PRED at each strobe and holds when none comes
.meas tran dout_up find v(dout) at={3*tclk+twindow}
.meas tran dout_held1 find v(dout) at={4*tclk+twindow}
.meas tran dout_down find v(dout) at={5*tclk+twindow}
.meas tran dout_held0 find v(dout) at={6*tclk+twindow}
.meas tran dout_unstrobed max v(dout) from={6*tclk+twindow} to={9*tclk+twindow}
.meas tran dout_errors param='(dout_up < vdd/2 ? 1 : 0) + (dout_held1 < vdd/2 ? 1 : 0) + (dout_down > vdd/2 ? 1 : 0)
+ + (dout_held0 > vdd/2 ? 1 : 0) + (dout_unstrobed > vdd/2 ? 1 : 0)'

* energies (the supply delivers negative current)
.meas tran e_select_fj param='-((q_select_up + q_select_down) / 2 - q_still) * vdd * 1e15'
.meas tran e_dout_fj param='-((q_up + q_down) / 2 - (q_held1 + q_held0) / 2) * vdd * 1e15 - e_select_fj'
.end
