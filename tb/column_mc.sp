* column_mc: far column (column 15, row 15) as a slice, written and read both ways under mismatch
* Kept whole: the selected cell, the replica column's selected cell, the column's precharge, sense, write driver
* and pred buffer, the control with its own column's data latch (control and one control_latch), and the
* selected row's decoder path (its predecoders, row gates and drivers). The other 15 cells of the column are
* their read stacks and write access devices, storing 0 with Q and QB tied to the rails; the other replica cells
* are their word devices; the other wordlines are held low by their driver's output NMOS. What the removed parts
* put on the kept lines stays as gate-capacitor devices. tb/column_full.sp is the whole column, for comparison.
* Wire load: each kept line's in the drawn array, read from the extraction for each run (column_mc_loads.inc,
* typed out by tb/column_loads.py; tb/run_slice.py runs this deck), and its run outside the array (cells/wires.sp).
.include sg13g2_stdcell.spice
.include ../cells/bitcell.sp
.include ../cells/replica.sp
.include ../cells/wires.sp
.include column_mc_loads.inc
.include ../cells/decoder.sp
.include ../cells/control.sp
.include ../cells/precharge.sp
.include ../cells/sense.sp
.include ../cells/wdriver.sp
.include ../cells/predbuf.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p

* supplies
vcore vdd 0 {vdd}
vcell vddc 0 {vdd}
vbench vbench 0 {vdd}
* inputs: row 15, write 1, read with pred 0 and 1, write 0, read with pred 1 and 0
* A, RE, WE and DIN change at the hold time after each rising edge, pred at the falling edge.
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vstim_high stim_high 0 {vdd}
vstim_re stim_re 0 pwl(0 0 {0.5*tclk+thold} 0 {0.5*tclk+thold+tedge} {vdd}
+ {2.5*tclk+thold} {vdd} {2.5*tclk+thold+tedge} 0 {3.5*tclk+thold} 0 {3.5*tclk+thold+tedge} {vdd})
vstim_we stim_we 0 pwl(0 {vdd} {0.5*tclk+thold} {vdd} {0.5*tclk+thold+tedge} 0
+ {2.5*tclk+thold} 0 {2.5*tclk+thold+tedge} {vdd} {3.5*tclk+thold} {vdd} {3.5*tclk+thold+tedge} 0)
vstim_din stim_din 0 pwl(0 {vdd} {2.5*tclk+thold} {vdd} {2.5*tclk+thold+tedge} 0)
vstim_pred stim_pred 0 pwl(0 0 {2*tclk} 0 {2*tclk+tedge} {vdd} {5*tclk} {vdd} {5*tclk+tedge} 0)
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2
xbuf_re RE stim_re vbench 0 sg13g2_buf_2
xbuf_we WE stim_we vbench 0 sg13g2_buf_2
xbuf_a A stim_high vbench 0 sg13g2_buf_2 $ row 15: all four address bits high
xbuf_din DIN15 stim_din vbench 0 sg13g2_buf_2
xbuf_pred P7 stim_pred vbench 0 sg13g2_buf_2

* the slice (tb/column_slice.inc)
.include column_slice.inc

* selected cell at 0, DOUT low
* The other rows store 0 (Q and QB on the rails), which turns on their RBL1 data gates, so the read
* of a stored 1 with pred 1 (cycle 2) sees the leakage of all 15 unselected rows.
.ic v(xcell_15.q)=0 v(xcell_15.qb)={vdd} v(xsense.latchb)={vdd} v(xsense.latch)=0

* Without these guesses the operating point of some mismatch draws fails even under
* source stepping. They are the levels that the circuit holds while CLK is low.
.nodeset v(clk)=0 v(re)=0 v(we)={vdd} v(a)={vdd}
+ v(din15)={vdd} v(p7)=0 v(al0)={vdd} v(al1)={vdd} v(al2)={vdd} v(al3)={vdd}
+ v(rd_en)=0 v(wr_en)=0 v(wd_en)=0 v(pchg_n)=0 v(lat_en)=0 v(lat_enb)={vdd}
+ v(rbl0)={vdd} v(rbl1)={vdd} v(rblr)={vdd} v(bl)={vdd} v(blb)={vdd} v(pl)=0 v(plb)={vdd}
+ v(rwlu)=0 v(rwl15)=0 v(wwlu)=0 v(wwl15)=0

.save v(clk) v(dout) v(rbl0) v(rbl1) v(lat_enb) v(xsense.trip0) v(xsense.trip1)
+ v(xcell_15.q) v(xcell_15.qb)
* The print step, which ngspice also takes as the largest time step. doc/simulation-accuracy.rst gives this bench's
* figures at it against a reference at half of it and reltol 1e-5 (make accuracy; --at tstep=50p there).
.param tstep=0.1n
* reltol 3e-5 over signoff's 1e-4: at 1e-4 the margins of the least-margin samples lay up to 6.6 mV from the
* reference's, and 3e-5 is the cheapest setting within 5 mV of it at both corners (doc/simulation-accuracy.rst);
* a run given --at reltol=X takes X
.option reltol=3e-5
.tran {tstep} {6*tclk}

* writes, judged a quarter of the high phase before the falling edge and at the next rising edge
.meas tran w1_q_late find v(xcell_15.q) at={0.875*tclk}
.meas tran w1_qb_late find v(xcell_15.qb) at={0.875*tclk}
.meas tran w1_q find v(xcell_15.q) at={1.5*tclk}
.meas tran w1_qb find v(xcell_15.qb) at={1.5*tclk}
.meas tran w0_q_late find v(xcell_15.q) at={3.875*tclk}
.meas tran w0_qb_late find v(xcell_15.qb) at={3.875*tclk}
.meas tran w0_q find v(xcell_15.q) at={4.5*tclk}
.meas tran w0_qb find v(xcell_15.qb) at={4.5*tclk}

* trip points of this column's skewed inverters, from its own misses
.meas tran trip0 find v(rbl0) when v(xsense.trip0)='vdd/2' rise=1 from={1.5*tclk}
.meas tran trip1 find v(rbl1) when v(xsense.trip1)='vdd/2' rise=1 from={4.5*tclk}

* misses: bitline at the strobe (the output latch is open once LAT_ENB is low)
.meas tran miss0 find v(rbl0) when v(lat_enb)='vdd/2' fall=1 from={1.5*tclk}
.meas tran miss1 find v(rbl1) when v(lat_enb)='vdd/2' fall=1 from={4.5*tclk}
* strobe: clock pin rising to LAT_ENB falling, first read
.meas tran t_clk_read when v(clk)='vdd/2' rise=1 from={1.4*tclk}
.meas tran t_strobe when v(lat_enb)='vdd/2' fall=1 from={1.5*tclk}
.meas tran strobe_ns param='(t_strobe - t_clk_read) * 1e9'
.meas tran dout1 find v(dout) at={2.5*tclk}
.meas tran dout4 find v(dout) at={5.5*tclk}

* hits: the leaking bitline over the whole read, and DOUT must not move
.meas tran hit1 min v(rbl1) from={2.5*tclk} to={3.5*tclk}
.meas tran hit0 min v(rbl0) from={5.5*tclk} to={6*tclk}
.meas tran dout2_low min v(dout) from={2.5*tclk} to={3.5*tclk}
.meas tran dout2_high max v(dout) from={2.5*tclk} to={3.5*tclk}
.meas tran dout5_low min v(dout) from={5.5*tclk} to={6*tclk}
.meas tran dout5_high max v(dout) from={5.5*tclk} to={6*tclk}

* figures
.meas tran write_margin_mv param='min(w1_q_late - w1_qb_late, w0_qb_late - w0_q_late) * 1e3'
.meas tran read_margin_mv param='min(min(trip0 - miss0, trip1 - miss1), min(hit1 - trip1, hit0 - trip0)) * 1e3'
* misses: trip minus the bitline at the strobe; hits: the leaking bitline's least level minus the trip
.meas tran miss_margin_mv param='min(trip0 - miss0, trip1 - miss1) * 1e3'
.meas tran hit_margin_mv param='min(hit1 - trip1, hit0 - trip0) * 1e3'
.meas tran failures param='(w1_q_late < w1_qb_late ? 1 : 0) + (w0_q_late > w0_qb_late ? 1 : 0)
+ + (w1_q < vdd/2 || w1_qb > vdd/2 ? 1 : 0) + (w0_q > vdd/2 || w0_qb < vdd/2 ? 1 : 0)
+ + (dout1 < vdd/2 || miss0 > trip0 ? 1 : 0) + (dout4 > vdd/2 || miss1 > trip1 ? 1 : 0)
+ + (dout2_low < vdd/2 || hit1 < trip1 ? 1 : 0) + (dout5_high > vdd/2 || hit0 < trip0 ? 1 : 0)'
.end
