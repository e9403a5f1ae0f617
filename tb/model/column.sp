* model_column: the model's column and pred-line energies, from the column slice of column_mc
* One column's miss: a read of the selected cell (storing 1) with pred 1 (correct) and with pred 0 (missed), DOUT
* holding 1 in both, so that the two windows differ by the column's bitline swing and sense trip alone. One pred
* flip: idle cycles with and without a change of the column's predictor bit, which moves its pred buffer and its
* line pair. Each window runs from a rising clock edge to the next and takes the charge of the core's supplies.
* The slice, its parts and its loads are those of column_mc (tb/column_slice.inc; in-array wire from the extraction,
* model_column_loads.inc, typed out for each run by tb/column_loads.py).
.include sg13g2_stdcell.spice
.include ../../cells/bitcell.sp
.include ../../cells/replica.sp
.include ../../cells/wires.sp
.include model_column_loads.inc
.include ../../cells/decoder.sp
.include ../../cells/control.sp
.include ../../cells/precharge.sp
.include ../../cells/sense.sp
.include ../../cells/wdriver.sp
.include ../../cells/predbuf.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p

* supplies
vcore vdd 0 {vdd}
vcell vddc 0 {vdd}
vbench vbench 0 {vdd}

* inputs: row 15 (all address bits high), no write
* cycle 0 and 1: reads with pred 1 (correct); 2: idle, pred falls in its low phase; 3: read with pred 0 (missed);
* 4 to 7: idle, pred rises in the low phase of 4 and falls in that of 6
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vstim_high stim_high 0 {vdd}
vstim_low stim_low 0 0
vstim_re stim_re 0 pwl(0 {vdd} {1.5*tclk+thold} {vdd} {1.5*tclk+thold+tedge} 0
+ {2.5*tclk+thold} 0 {2.5*tclk+thold+tedge} {vdd} {3.5*tclk+thold} {vdd} {3.5*tclk+thold+tedge} 0)
vstim_pred stim_pred 0 pwl(0 {vdd} {3*tclk} {vdd} {3*tclk+tedge} 0
+ {5*tclk} 0 {5*tclk+tedge} {vdd} {7*tclk} {vdd} {7*tclk+tedge} 0)
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2
xbuf_re RE stim_re vbench 0 sg13g2_buf_2
xbuf_we WE stim_low vbench 0 sg13g2_buf_2
xbuf_a A stim_high vbench 0 sg13g2_buf_2
xbuf_din DIN15 stim_low vbench 0 sg13g2_buf_2
xbuf_pred P7 stim_pred vbench 0 sg13g2_buf_2

* the slice
.include ../column_slice.inc

* selected cell at 1, DOUT high, the write data latch at 0
.ic v(xcell_15.q)={vdd} v(xcell_15.qb)=0 v(xsense.latchb)=0 v(xsense.latch)={vdd} v(dl15)=0 v(dl15b)={vdd}

* the levels that the slice holds while CLK is low before the first read
.nodeset v(clk)=0 v(re)={vdd} v(we)=0 v(a)={vdd}
+ v(din15)=0 v(p7)={vdd} v(al0)={vdd} v(al1)={vdd} v(al2)={vdd} v(al3)={vdd}
+ v(rd_en)=0 v(wr_en)=0 v(wd_en)=0 v(pchg_n)=0 v(lat_en)=0 v(lat_enb)={vdd}
+ v(rbl0)={vdd} v(rbl1)={vdd} v(rblr)={vdd} v(bl)={vdd} v(blb)={vdd} v(pl)={vdd} v(plb)=0
+ v(rwlu)=0 v(rwl15)=0 v(wwlu)=0 v(wwl15)=0

.save v(clk) v(dout) v(rbl0) v(rbl1) v(pl) v(plb) i(vcore) i(vcell)
.tran 0.1n {8.5*tclk}

* charge of the core's supplies over each cycle, rising edge to rising edge
.meas tran q_core_hit integ i(vcore) from={1.5*tclk} to={2.5*tclk}
.meas tran q_cell_hit integ i(vcell) from={1.5*tclk} to={2.5*tclk}
.meas tran q_core_miss integ i(vcore) from={3.5*tclk} to={4.5*tclk}
.meas tran q_cell_miss integ i(vcell) from={3.5*tclk} to={4.5*tclk}
.meas tran q_core_rise integ i(vcore) from={4.5*tclk} to={5.5*tclk}
.meas tran q_cell_rise integ i(vcell) from={4.5*tclk} to={5.5*tclk}
.meas tran q_core_still1 integ i(vcore) from={5.5*tclk} to={6.5*tclk}
.meas tran q_cell_still1 integ i(vcell) from={5.5*tclk} to={6.5*tclk}
.meas tran q_core_fall integ i(vcore) from={6.5*tclk} to={7.5*tclk}
.meas tran q_cell_fall integ i(vcell) from={6.5*tclk} to={7.5*tclk}
.meas tran q_core_still0 integ i(vcore) from={7.5*tclk} to={8.5*tclk}
.meas tran q_cell_still0 integ i(vcell) from={7.5*tclk} to={8.5*tclk}

* the reads: the missed one must discharge a bitline, and DOUT must hold 1 throughout
.meas tran rbl_hit min v(rbl1) from={1.5*tclk} to={2.5*tclk}
.meas tran rbl_miss min v(rbl0) from={3.5*tclk} to={4.5*tclk}
.meas tran dout_low min v(dout) from={0.5*tclk} to={8.5*tclk}
.meas tran pl_rise find v(pl) at={5.5*tclk}
.meas tran pl_fall find v(pl) at={7.5*tclk}
.meas tran column_errors param='(rbl_hit < vdd/2 ? 1 : 0) + (rbl_miss > vdd/2 ? 1 : 0) + (dout_low < vdd/2 ? 1 : 0)
+ + (pl_rise < vdd/2 ? 1 : 0) + (pl_fall > vdd/2 ? 1 : 0)'

* energies (the supplies deliver negative current)
.meas tran e_column_fj param='-((q_core_miss + q_cell_miss) - (q_core_hit + q_cell_hit)) * vdd * 1e15'
.meas tran e_flip_fj param='-((q_core_rise + q_cell_rise + q_core_fall + q_cell_fall)
+ - (q_core_still1 + q_cell_still1 + q_core_still0 + q_cell_still0)) * vdd / 2 * 1e15'
.end
