* write_release: writes to three rows in a row, inputs changed at the stated hold time
* Control, the whole decoder, one write driver and column 15's cells of rows 3, 4 and 5, each of those wordlines
* loaded by the other 15 cells' access gates and its wire. Cycles 1, 2 and 3 write 0 into row 3, 1 into
* row 4 and 0 into row 5; one hold time after each rising edge the bench sets A and DIN for the next write, while
* the wordline is still high and the write driver still drives, so DIN rises after the first edge and falls after
* the second. CLK falls; the input latches must stay closed until the wordline replica shows WWL low and the
* write driver has let go. Every input goes through sg13g2_buf_2 from a bench supply. It measures the order of
* events (latches reopen after the written wordline is low), how soon after the clock pin the input latches close
* (against the hold time), the highest level of the next row's wordline in each write's cycle, and what rows 3
* to 5 hold after the last write, and counts each wrong one as an error.
* Wire load: column 15's lines, the replica bitline and the written wordlines in the drawn array, read from the
* extraction for each run (write_release_loads.inc, typed out by tb/column_loads.py; tb/run_slice.py runs this
* deck), and every line's run outside the array (cells/wires.sp).
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/control.sp
.include ../cells/decoder.sp
.include ../cells/wdriver.sp
.include ../cells/bitcell.sp
.include ../cells/wires.sp
.include write_release_loads.inc

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p

* supplies
vcore vdd 0 {vdd}
vcell vddc 0 {vdd}
vbench vbench 0 {vdd}

* inputs: cycle 0 idle (latches open, A = 3, DIN = 0, WE = 1), cycles 1 to 3 write rows 3, 4 and 5, cycle 4 idle
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vstim_we stim_we 0 pwl(0 {vdd} {3.5*tclk+thold} {vdd} {3.5*tclk+thold+tedge} 0)
vstim_re stim_re 0 0
vstim_a0 stim_a0 0 pwl(0 {vdd} {1.5*tclk+thold} {vdd} {1.5*tclk+thold+tedge} 0
+ {2.5*tclk+thold} 0 {2.5*tclk+thold+tedge} {vdd})
vstim_a1 stim_a1 0 pwl(0 {vdd} {1.5*tclk+thold} {vdd} {1.5*tclk+thold+tedge} 0)
vstim_a2 stim_a2 0 pwl(0 0 {1.5*tclk+thold} 0 {1.5*tclk+thold+tedge} {vdd})
vstim_a3 stim_a3 0 0
vstim_din stim_din 0 pwl(0 0 {1.5*tclk+thold} 0 {1.5*tclk+thold+tedge} {vdd}
+ {2.5*tclk+thold} {vdd} {2.5*tclk+thold+tedge} 0)
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2
xbuf_we WE stim_we vbench 0 sg13g2_buf_2
xbuf_re RE stim_re vbench 0 sg13g2_buf_2
xbuf_a0 A0 stim_a0 vbench 0 sg13g2_buf_2
xbuf_a1 A1 stim_a1 vbench 0 sg13g2_buf_2
xbuf_a2 A2 stim_a2 vbench 0 sg13g2_buf_2
xbuf_a3 A3 stim_a3 vbench 0 sg13g2_buf_2
xbuf_din0 DIN0 stim_din vbench 0 sg13g2_buf_2
xbuf_din1 DIN1 stim_din vbench 0 sg13g2_buf_2
xbuf_din2 DIN2 stim_din vbench 0 sg13g2_buf_2
xbuf_din3 DIN3 stim_din vbench 0 sg13g2_buf_2
xbuf_din4 DIN4 stim_din vbench 0 sg13g2_buf_2
xbuf_din5 DIN5 stim_din vbench 0 sg13g2_buf_2
xbuf_din6 DIN6 stim_din vbench 0 sg13g2_buf_2
xbuf_din7 DIN7 stim_din vbench 0 sg13g2_buf_2
xbuf_din8 DIN8 stim_din vbench 0 sg13g2_buf_2
xbuf_din9 DIN9 stim_din vbench 0 sg13g2_buf_2
xbuf_din10 DIN10 stim_din vbench 0 sg13g2_buf_2
xbuf_din11 DIN11 stim_din vbench 0 sg13g2_buf_2
xbuf_din12 DIN12 stim_din vbench 0 sg13g2_buf_2
xbuf_din13 DIN13 stim_din vbench 0 sg13g2_buf_2
xbuf_din14 DIN14 stim_din vbench 0 sg13g2_buf_2
xbuf_din15 DIN15 stim_din vbench 0 sg13g2_buf_2

* control, every data input with its own buffer, and the decoder
xcontrol CLK RE WE A0 A1 A2 A3
+ RBLR AL0 AL1 AL2 AL3 DGATE DGATEB
+ RD_EN WR_EN WD_EN PCHG_N LAT_EN LAT_ENB vdd 0 control
* the control's lines along the whole array (cells/wires.sp)
xwires_control PCHG_N LAT_EN LAT_ENB WD_EN DGATE DGATEB 0 wires_control
xdata DGATE DGATEB
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ vdd 0 control_data
xdecoder AL0 AL1 AL2 AL3 RD_EN WR_EN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ vdd 0 decoder

* column 15: write driver and the cells of rows 3 to 5
xwd DL15 WD_EN BL BLB vdd 0 wdriver
xcell3 WWL3 RWL3 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell4 WWL4 RWL4 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xcell5 WWL5 RWL5 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
vpl PL 0 0
vplb PLB 0 {vdd}
* the other 15 cells of rows 3 to 5 (two write access gates each)
XMrow_wwl3 0 WWL3 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl4 0 WWL4 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl5 0 WWL5 0 0 sg13_lv_nmos w=6u l=0.13u ng=30

* wire load outside the array: column 15's lines, the replica bitline (precharged, never read here) and every
* wordline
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
* the other write drivers on WD_EN (two gates of 1u and one of 0.5u each, as in cells/wdriver.sp)
XMcols_wden_n 0 WD_EN 0 0 sg13_lv_nmos w=30u l=0.13u ng=30
XMcols_wden_p vdd WD_EN vdd vdd sg13_lv_pmos w=15u l=0.13u ng=30

* each row starts at the complement of what it is written, so that each write must flip its cell
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0

.save v(clk) v(wwl3) v(wwl4) v(wwl5) v(xcontrol.open) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb)
+ v(xcell5.q) v(xcell5.qb) v(dgate) v(dgateb)
.tran 0.1n {4.6*tclk}

* each write's wordline falls after the falling edge; the latches must reopen only after that
.meas tran t_wwl3_fall when v(wwl3)='vdd/2' fall=1 from={1.5*tclk}
.meas tran t_reopen1 when v(xcontrol.open)='vdd/2' rise=1 from={1.5*tclk}
.meas tran t_wwl4_fall when v(wwl4)='vdd/2' fall=1 from={2.5*tclk}
.meas tran t_reopen2 when v(xcontrol.open)='vdd/2' rise=1 from={2.5*tclk}
.meas tran wwl4_early max v(wwl4) from={1.5*tclk} to={2.5*tclk}
.meas tran wwl5_early max v(wwl5) from={2.5*tclk} to={3.5*tclk}
* how soon the input latches close after the clock pin rises (cycle 1): the address latches' gate (open) and
* both gates of the data latches (dgate and its complement) must be past half supply
.meas tran t_clk1 when v(clk)='vdd/2' rise=1 from={1.4*tclk}
.meas tran t_open_fall when v(xcontrol.open)='vdd/2' fall=1 from={1.4*tclk}
.meas tran t_dgate_fall when v(dgate)='vdd/2' fall=1 from={1.4*tclk}
.meas tran t_dgateb_rise when v(dgateb)='vdd/2' rise=1 from={1.4*tclk}
* what the rows hold in the low phase after the last write
.meas tran row3_q find v(xcell3.q) at={4.4*tclk}
.meas tran row3_qb find v(xcell3.qb) at={4.4*tclk}
.meas tran row4_q find v(xcell4.q) at={4.4*tclk}
.meas tran row4_qb find v(xcell4.qb) at={4.4*tclk}
.meas tran row5_q find v(xcell5.q) at={4.4*tclk}
.meas tran row5_qb find v(xcell5.qb) at={4.4*tclk}

* figures
.meas tran release_margin_ns param='min(t_reopen1 - t_wwl3_fall, t_reopen2 - t_wwl4_fall) * 1e9'
.meas tran latch_close_ns param='(max(max(t_open_fall, t_dgate_fall), t_dgateb_rise) - t_clk1) * 1e9'
.meas tran wwl_early_mv param='max(wwl4_early, wwl5_early) * 1e3'
.meas tran write_errors param='(row3_q > row3_qb ? 1 : 0) + (row4_q < row4_qb ? 1 : 0) + (row5_q > row5_qb ? 1 : 0)
+ + (wwl4_early > vdd/2 ? 1 : 0) + (wwl5_early > vdd/2 ? 1 : 0)
+ + (t_reopen1 < t_wwl3_fall ? 1 : 0) + (t_reopen2 < t_wwl4_fall ? 1 : 0)'
.end
