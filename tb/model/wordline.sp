* model_wordline: clock pin to the far end of RWL15, the model's t_wordline
* Kept whole: the control and row 15's decoder path (its predecoders, row gates and drivers). The rest of the
* decoder, the 16 columns, the data latches and the 17 cells of row 15 are the gates they put on the kept lines.
* RWL15 carries its wire in the drawn array, read from the extraction for each run (model_wordline_loads.inc,
* typed out by tb/column_loads.py; tb/run_slice.py runs this deck), and its run outside (cells/wires.sp). The
* extraction is capacitance only, so the line is one node: its 37 ohm of Metal3 (425 squares at the kit's
* 88 mohm a square) would move the far end by under a picosecond.
.include sg13g2_stdcell.spice
.include ../../cells/control.sp
.include ../../cells/decoder.sp
.include ../../cells/wires.sp
.include model_wordline_loads.inc

.param tedge=50p
.param tread=1n
.param tstop='tread + 12n'

* supplies
vcore vdd 0 {vdd}
vbench vbench 0 {vdd}

* inputs: a read of row 15, the clock pin rising once
vstim_clk stim_clk 0 pwl(0 0 {tread} 0 {tread+tedge} {vdd})
vstim_high stim_high 0 {vdd}
vstim_low stim_low 0 0
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2
xbuf_re RE stim_high vbench 0 sg13g2_buf_2
xbuf_we WE stim_low vbench 0 sg13g2_buf_2
xbuf_a A stim_high vbench 0 sg13g2_buf_2 $ row 15: all four address bits high

* control
xcontrol CLK RE WE A A A A
+ RBLR AL0 AL1 AL2 AL3 DGATE DGATEB
+ RD_EN WR_EN WD_EN PCHG_N LAT_EN LAT_ENB vdd 0 control
xwires_control PCHG_N LAT_EN LAT_ENB WD_EN DGATE DGATEB 0 wires_control
* The replica bitline only falls once RWL15 is high (tb/model/bitline.sp), so it is held precharged here.
vrblr RBLR 0 {vdd}

* the gates of the 16 columns and the 16 data latches on the control's lines
XMcols_pchg vdd PCHG_N vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=32 $ two precharge devices a column
XMcols_laten_n 0 LAT_EN 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16
XMcols_laten_p vdd LAT_EN vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=16
XMcols_latenb_n 0 LAT_ENB 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=16
XMcols_latenb_p vdd LAT_ENB vdd vdd sg13_lv_pmos w=8u l=0.13u ng=16
XMcols_wden_n 0 WD_EN 0 0 sg13_lv_nmos w=32u l=0.13u ng=32
XMcols_wden_p vdd WD_EN vdd vdd sg13_lv_pmos w=16u l=0.13u ng=32
XMdata_dgate_n 0 DGATE 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=16
XMdata_dgate_p vdd DGATE vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16
XMdata_dgateb_n 0 DGATEB 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=16
XMdata_dgateb_p vdd DGATEB vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16

* decoder: row 15's predecoders, row gates and drivers, and the gates of the rest (tb/decoder_row15.inc)
.include ../decoder_row15.inc
* The other wordlines stay low and are left out: the extraction counts RWL15's coupling to them as to ground.

* RWL15: two read word gates in each of the 16 cells and in the replica cell
XMrow_rwl15 0 RWL15 0 0 sg13_lv_nmos w=6.8u l=0.13u ng=34
* RWL15's run outside the array
xwires
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 wires

.save v(clk) v(rwl15)
.tran 10p {tstop}

* t_wordline
.meas tran t_wordline trig v(clk) val='vdd/2' rise=1 targ v(rwl15) val='vdd/2' rise=1
.end
