* column_full: the full far column (16 whole cells, whole control and decoder), kept for the comparison with column_mc and not run in CI
* Wire load: each line's in the drawn array, read from the extraction for each run (column_full_loads.inc, typed
* out by tb/column_loads.py; tb/run_slice.py runs this deck), and its run outside the array (cells/wires.sp).
.include sg13g2_stdcell.spice
.include ../cells/bitcell.sp
.include ../cells/replica.sp
.include ../cells/wires.sp
.include column_full_loads.inc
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
vstim_low stim_low 0 0
vstim_re stim_re 0 pwl(0 0 {0.5*tclk+thold} 0 {0.5*tclk+thold+tedge} {vdd}
+ {2.5*tclk+thold} {vdd} {2.5*tclk+thold+tedge} 0 {3.5*tclk+thold} 0 {3.5*tclk+thold+tedge} {vdd})
vstim_we stim_we 0 pwl(0 {vdd} {0.5*tclk+thold} {vdd} {0.5*tclk+thold+tedge} 0
+ {2.5*tclk+thold} 0 {2.5*tclk+thold+tedge} {vdd} {3.5*tclk+thold} {vdd} {3.5*tclk+thold+tedge} 0)
vstim_din stim_din 0 pwl(0 {vdd} {2.5*tclk+thold} {vdd} {2.5*tclk+thold+tedge} 0)
vstim_pred stim_pred 0 pwl(0 0 {2*tclk} 0 {2*tclk+tedge} {vdd} {5*tclk} {vdd} {5*tclk+tedge} 0)
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2
xbuf_re RE stim_re vbench 0 sg13g2_buf_2
xbuf_we WE stim_we vbench 0 sg13g2_buf_2
xbuf_a0 A0 stim_high vbench 0 sg13g2_buf_2
xbuf_a1 A1 stim_high vbench 0 sg13g2_buf_2
xbuf_a2 A2 stim_high vbench 0 sg13g2_buf_2
xbuf_a3 A3 stim_high vbench 0 sg13g2_buf_2
xbuf_din DIN15 stim_din vbench 0 sg13g2_buf_2
xbuf_rest DIN_REST stim_low vbench 0 sg13g2_buf_2
xbuf_pred P7 stim_pred vbench 0 sg13g2_buf_2

* control and the whole decoder
xcontrol CLK RE WE A0 A1 A2 A3
+ RBLR AL0 AL1 AL2 AL3 DGATE DGATEB
+ RD_EN WR_EN WD_EN PCHG_N LAT_EN LAT_ENB vdd 0 control
* the control's lines along the whole array (cells/wires.sp)
xwires_control PCHG_N LAT_EN LAT_ENB WD_EN DGATE DGATEB 0 wires_control
xdata DGATE DGATEB
+ DIN_REST DIN_REST DIN_REST DIN_REST DIN_REST DIN_REST DIN_REST DIN_REST
+ DIN_REST DIN_REST DIN_REST DIN_REST DIN_REST DIN_REST DIN_REST DIN15
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ vdd 0 control_data
xdecoder AL0 AL1 AL2 AL3 RD_EN WR_EN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ vdd 0 decoder

* column 15: its 16 cells, periphery and pred line pair
xcell_0 WWL0 RWL0 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_1 WWL1 RWL1 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_2 WWL2 RWL2 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_3 WWL3 RWL3 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_4 WWL4 RWL4 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_5 WWL5 RWL5 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_6 WWL6 RWL6 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_7 WWL7 RWL7 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_8 WWL8 RWL8 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_9 WWL9 RWL9 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_10 WWL10 RWL10 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_11 WWL11 RWL11 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_12 WWL12 RWL12 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_13 WWL13 RWL13 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_14 WWL14 RWL14 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell_15 WWL15 RWL15 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xpchg PCHG_N RBL0 RBL1 vdd precharge
xsense RBL0 RBL1 PL PLB LAT_EN LAT_ENB DOUT vdd 0 sense
xwd DL15 WD_EN BL BLB vdd 0 wdriver
xpb P7 PL PLB vdd 0 predbuf

* replica column
xreplica_0 WWL0 RWL0 RBLR vddc 0 replica
xreplica_1 WWL1 RWL1 RBLR vddc 0 replica
xreplica_2 WWL2 RWL2 RBLR vddc 0 replica
xreplica_3 WWL3 RWL3 RBLR vddc 0 replica
xreplica_4 WWL4 RWL4 RBLR vddc 0 replica
xreplica_5 WWL5 RWL5 RBLR vddc 0 replica
xreplica_6 WWL6 RWL6 RBLR vddc 0 replica
xreplica_7 WWL7 RWL7 RBLR vddc 0 replica
xreplica_8 WWL8 RWL8 RBLR vddc 0 replica
xreplica_9 WWL9 RWL9 RBLR vddc 0 replica
xreplica_10 WWL10 RWL10 RBLR vddc 0 replica
xreplica_11 WWL11 RWL11 RBLR vddc 0 replica
xreplica_12 WWL12 RWL12 RBLR vddc 0 replica
xreplica_13 WWL13 RWL13 RBLR vddc 0 replica
xreplica_14 WWL14 RWL14 RBLR vddc 0 replica
xreplica_15 WWL15 RWL15 RBLR vddc 0 replica

* wire load outside the array: this column's lines, the replica column and every wordline
xwires
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 BL
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 BLB
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RBL0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RBL1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PL
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PLB
+ RBLR 0 wires

* the other 15 cells of each row: two read and two write access gates each
XMrow_rwl0 0 RWL0 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl0 0 WWL0 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl1 0 RWL1 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl1 0 WWL1 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl2 0 RWL2 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl2 0 WWL2 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl3 0 RWL3 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl3 0 WWL3 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl4 0 RWL4 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl4 0 WWL4 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl5 0 RWL5 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl5 0 WWL5 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl6 0 RWL6 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl6 0 WWL6 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl7 0 RWL7 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl7 0 WWL7 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl8 0 RWL8 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl8 0 WWL8 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl9 0 RWL9 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl9 0 WWL9 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl10 0 RWL10 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl10 0 WWL10 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl11 0 RWL11 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl11 0 WWL11 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl12 0 RWL12 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl12 0 WWL12 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl13 0 RWL13 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl13 0 WWL13 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl14 0 RWL14 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl14 0 WWL14 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_rwl15 0 RWL15 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl15 0 WWL15 0 0 sg13_lv_nmos w=6u l=0.13u ng=30

* the periphery of the other 15 columns, as the gates it puts on the control lines
XMcols_laten_n 0 LAT_EN 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XMcols_laten_p vdd LAT_EN vdd vdd sg13_lv_pmos w=3u l=0.13u ng=15
XMcols_latenb_n 0 LAT_ENB 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
XMcols_latenb_p vdd LAT_ENB vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=15
XMcols_pchg vdd PCHG_N vdd vdd sg13_lv_pmos w=9u l=0.13u ng=30
XMcols_wden_n 0 WD_EN 0 0 sg13_lv_nmos w=30u l=0.13u ng=30
XMcols_wden_p vdd WD_EN vdd vdd sg13_lv_pmos w=15u l=0.13u ng=30

* output load
xload_dout next_dout DOUT vbench 0 sg13g2_inv_1
cload_dout DOUT 0 5f

* stored 0 everywhere, DOUT low
* With the column at 0, the rows 0 to 14 turn on the RBL1 data gates, so the read of a
* stored 1 with pred 1 (cycle 2) sees the leakage of all 15 unselected rows.
.ic v(xcell_0.q)=0 v(xcell_0.qb)={vdd} v(xcell_1.q)=0 v(xcell_1.qb)={vdd}
+ v(xcell_2.q)=0 v(xcell_2.qb)={vdd} v(xcell_3.q)=0 v(xcell_3.qb)={vdd}
+ v(xcell_4.q)=0 v(xcell_4.qb)={vdd} v(xcell_5.q)=0 v(xcell_5.qb)={vdd}
+ v(xcell_6.q)=0 v(xcell_6.qb)={vdd} v(xcell_7.q)=0 v(xcell_7.qb)={vdd}
+ v(xcell_8.q)=0 v(xcell_8.qb)={vdd} v(xcell_9.q)=0 v(xcell_9.qb)={vdd}
+ v(xcell_10.q)=0 v(xcell_10.qb)={vdd} v(xcell_11.q)=0 v(xcell_11.qb)={vdd}
+ v(xcell_12.q)=0 v(xcell_12.qb)={vdd} v(xcell_13.q)=0 v(xcell_13.qb)={vdd}
+ v(xcell_14.q)=0 v(xcell_14.qb)={vdd} v(xcell_15.q)=0 v(xcell_15.qb)={vdd}
+ v(xsense.latchb)={vdd} v(xsense.latch)=0

* Without these guesses the operating point of some mismatch draws fails even under
* source stepping. They are the levels that the circuit holds while CLK is low.
.nodeset v(clk)=0 v(re)=0 v(we)={vdd} v(a0)={vdd} v(a1)={vdd} v(a2)={vdd} v(a3)={vdd}
+ v(din15)={vdd} v(din_rest)=0 v(p7)=0 v(al0)={vdd} v(al1)={vdd} v(al2)={vdd} v(al3)={vdd}
+ v(rd_en)=0 v(wr_en)=0 v(wd_en)=0 v(pchg_n)=0 v(lat_en)=0 v(lat_enb)={vdd}
+ v(rbl0)={vdd} v(rbl1)={vdd} v(rblr)={vdd} v(bl)={vdd} v(blb)={vdd} v(pl)=0 v(plb)={vdd}
+ v(rwl0)=0 v(rwl1)=0 v(rwl2)=0 v(rwl3)=0 v(rwl4)=0 v(rwl5)=0 v(rwl6)=0 v(rwl7)=0
+ v(rwl8)=0 v(rwl9)=0 v(rwl10)=0 v(rwl11)=0 v(rwl12)=0 v(rwl13)=0 v(rwl14)=0 v(rwl15)=0
+ v(wwl0)=0 v(wwl1)=0 v(wwl2)=0 v(wwl3)=0 v(wwl4)=0 v(wwl5)=0 v(wwl6)=0 v(wwl7)=0
+ v(wwl8)=0 v(wwl9)=0 v(wwl10)=0 v(wwl11)=0 v(wwl12)=0 v(wwl13)=0 v(wwl14)=0 v(wwl15)=0

.save v(clk) v(dout) v(rbl0) v(rbl1) v(lat_enb) v(xsense.trip0) v(xsense.trip1)
+ v(xcell_15.q) v(xcell_15.qb)
.tran 0.1n {6*tclk}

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
