* column_mc: far column (column 15, row 15) as a slice, written and read both ways under mismatch
* Kept whole: the selected cell, the replica column's selected cell, the column's precharge, sense, write driver
* and pred buffer, the control with its own column's data latch (control and one control_latch), and the
* selected row's decoder path (its predecoders, row gates and drivers). The other 15 cells of the column are
* their read stacks and write access devices, storing 0 with Q and QB tied to the rails; the other replica cells
* are their word devices; the other wordlines are held low by their driver's output NMOS. What the removed parts
* put on the kept lines stays as gate-capacitor devices. tb/column_full.sp is the whole column, for comparison.
.include sg13g2_stdcell.spice
.include ../cells/bitcell.sp
.include ../cells/replica.sp
.include ../cells/wires.sp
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

* control with its own column's data latch
xcontrol CLK RE WE A A A A
+ RBLR AL0 AL1 AL2 AL3 DGATE DGATEB
+ RD_EN WR_EN WD_EN PCHG_N LAT_EN LAT_ENB vdd 0 control
xld15 DIN15 DGATE DGATEB DL15 dl15b vdd 0 control_latch
* control_data: the other 15 data latches' pass and feedback gates
XMdata_dgate_n 0 DGATE 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
XMdata_dgate_p vdd DGATE vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=15
XMdata_dgateb_n 0 DGATEB 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
XMdata_dgateb_p vdd DGATEB vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=15

* decoder: row 15's predecoders, row gates and drivers
xrpre3 AL1 AL0 RD_EN RPRE3 vdd 0 decoder_nand3
xwpre3 AL1 AL0 WR_EN WPRE3 vdd 0 decoder_nand3
xhpre3 AL3 AL2 HPRE3 vdd 0 decoder_nand2
xrsel15 RPRE3 HPRE3 RSEL15 vdd 0 decoder_nor2
xrdrv15 RSEL15 RWL15 vdd 0 decoder_driver
xwsel15 WPRE3 HPRE3 WSEL15 vdd 0 decoder_nor2
xwdrv15 WSEL15 WWL15 vdd 0 decoder_driver
* decoder: the gates of the rest on the kept lines
* address inverter and two predecoder inputs on each of AL0 and AL1, inverter and one on AL2 and AL3
XMdec_al0_n 0 AL0 0 0 sg13_lv_nmos w=1.3u l=0.13u ng=3
XMdec_al0_p vdd AL0 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=3
XMdec_al1_n 0 AL1 0 0 sg13_lv_nmos w=1.3u l=0.13u ng=3
XMdec_al1_p vdd AL1 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=3
XMdec_al2_n 0 AL2 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=2
XMdec_al2_p vdd AL2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
XMdec_al3_n 0 AL3 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=2
XMdec_al3_p vdd AL3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
* enables of the other three read and three write predecoders
XMdec_rden_n 0 RD_EN 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=3
XMdec_rden_p vdd RD_EN vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=3
XMdec_wren_n 0 WR_EN 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=3
XMdec_wren_p vdd WR_EN vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=3
* row gates of rows 3, 7 and 11 on RPRE3 and WPRE3, of rows 12 to 14 (read and write) on HPRE3
XMdec_rpre3_n 0 RPRE3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=3
XMdec_rpre3_p vdd RPRE3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=3
XMdec_wpre3_n 0 WPRE3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=3
XMdec_wpre3_p vdd WPRE3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=3
XMdec_hpre3_n 0 HPRE3 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=6
XMdec_hpre3_p vdd HPRE3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=6
* decoder_driver: the other rows' output NMOS, on, holding their wordlines low
* (the output PMOS, off, only adds picoamperes to a line held by this device)
XMhold_rwl0 RWL0 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl1 RWL1 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl2 RWL2 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl3 RWL3 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl4 RWL4 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl5 RWL5 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl6 RWL6 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl7 RWL7 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl8 RWL8 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl9 RWL9 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl10 RWL10 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl11 RWL11 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl12 RWL12 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl13 RWL13 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_rwl14 RWL14 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl0 WWL0 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl1 WWL1 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl2 WWL2 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl3 WWL3 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl4 WWL4 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl5 WWL5 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl6 WWL6 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl7 WWL7 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl8 WWL8 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl9 WWL9 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl10 WWL10 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl11 WWL11 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl12 WWL12 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl13 WWL13 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u
XMhold_wwl14 WWL14 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u

* bitcell of an unselected row storing 0: its read stacks and write access only, Q on VSS and QB on VDDC
.subckt column_tied_cell WWL RWL BL BLB RBL0 RBL1 PRED PREDB VDDC VSS
XMaccess_q BL WWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMaccess_qb BLB WWL VDDC VSS sg13_lv_nmos w=0.2u l=0.13u
XMword0 RBL0 RWL N0 VSS sg13_lv_nmos w=0.2u l=0.13u
XMdata0 N0 VSS PRED VSS sg13_lv_nmos w=0.2u l=0.13u
XMword1 RBL1 RWL N1 VSS sg13_lv_nmos w=0.2u l=0.13u
XMdata1 N1 VDDC PREDB VSS sg13_lv_nmos w=0.2u l=0.13u
.ends column_tied_cell

* column 15: the selected cell, the other 15 as their stacks, periphery and pred line pair
xcell_0 WWL0 RWL0 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_1 WWL1 RWL1 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_2 WWL2 RWL2 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_3 WWL3 RWL3 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_4 WWL4 RWL4 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_5 WWL5 RWL5 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_6 WWL6 RWL6 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_7 WWL7 RWL7 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_8 WWL8 RWL8 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_9 WWL9 RWL9 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_10 WWL10 RWL10 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_11 WWL11 RWL11 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_12 WWL12 RWL12 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_13 WWL13 RWL13 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_14 WWL14 RWL14 BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_15 WWL15 RWL15 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xpchg PCHG_N RBL0 RBL1 vdd precharge
xsense RBL0 RBL1 PL PLB LAT_EN LAT_ENB DOUT vdd 0 sense
xwd DL15 WD_EN BL BLB vdd 0 wdriver
xpb P7 PL PLB vdd 0 predbuf

* replica column: the selected cell, and the other rows' replica word devices (cells/replica.sp, XMword;
* their data devices are on)
XMreplica_word0 RBLR RWL0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word1 RBLR RWL1 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word2 RBLR RWL2 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word3 RBLR RWL3 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word4 RBLR RWL4 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word5 RBLR RWL5 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word6 RBLR RWL6 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word7 RBLR RWL7 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word8 RBLR RWL8 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word9 RBLR RWL9 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word10 RBLR RWL10 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word11 RBLR RWL11 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word12 RBLR RWL12 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word13 RBLR RWL13 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word14 RBLR RWL14 0 0 sg13_lv_nmos w=0.2u l=0.13u
xreplica_15 WWL15 RWL15 RBLR vddc 0 replica

* estimated wire load: this column's lines, the replica column and every wordline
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

* the other 15 cells of each row: two read and two write access gates each; rows 0 to 14 also carry their
* replica cell's dummy gates (one more on RWL, two on WWL)
XMrow_rwl0 0 RWL0 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl0 0 WWL0 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl1 0 RWL1 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl1 0 WWL1 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl2 0 RWL2 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl2 0 WWL2 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl3 0 RWL3 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl3 0 WWL3 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl4 0 RWL4 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl4 0 WWL4 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl5 0 RWL5 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl5 0 WWL5 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl6 0 RWL6 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl6 0 WWL6 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl7 0 RWL7 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl7 0 WWL7 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl8 0 RWL8 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl8 0 WWL8 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl9 0 RWL9 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl9 0 WWL9 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl10 0 RWL10 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl10 0 WWL10 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl11 0 RWL11 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl11 0 WWL11 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl12 0 RWL12 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl12 0 WWL12 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl13 0 RWL13 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl13 0 WWL13 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
XMrow_rwl14 0 RWL14 0 0 sg13_lv_nmos w=6.2u l=0.13u ng=31
XMrow_wwl14 0 WWL14 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32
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
