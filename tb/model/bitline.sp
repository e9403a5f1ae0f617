* model_bitline: RWL15 to the output latches' strobe, the model's t_bitline
* The replica column times the read: its row-15 cell discharges RBLR, the control's detector and strobe delay
* raise LAT_EN, and the output latches open. A data column only has to be past its sense trip by then, which
* column_mc checks under mismatch (miss_margin), so the bitline term of the access time is the replica's.
* Kept whole: the control, row 15's wordline driver (its input from a kit buffer edge, once the clock pin is high
* and the precharge off, as in a read) and the replica cell of row 15. The other 15 replica cells are their word
* devices; the 16 data cells of row 15 and the 16 columns' periphery are the gates they put on the kept lines.
* RWL15 and RBLR carry their wire in the drawn array, read from the extraction for each run
* (model_bitline_loads.inc, typed out by tb/column_loads.py; tb/run_slice.py runs this deck), and their runs
* outside (cells/wires.sp).
.include sg13g2_stdcell.spice
.include ../../cells/control.sp
.include ../../cells/decoder.sp
.include ../../cells/replica.sp
.include ../../cells/wires.sp
.include model_bitline_loads.inc

.param tedge=50p
.param tread=1n
* PCHG_N is past 90% of the supply 0.74 ns after the clock pin at ss, well before the wordline rises.
.param trow='tread + 2n'
.param tstop='trow + 12n'

* supplies
vcore vdd 0 {vdd}
vcell vddc 0 {vdd}
vbench vbench 0 {vdd}

* inputs: a read of row 15, the clock pin rising once, then the wordline driver's input
vstim_clk stim_clk 0 pwl(0 0 {tread} 0 {tread+tedge} {vdd})
vstim_row stim_row 0 pwl(0 0 {trow} 0 {trow+tedge} {vdd})
vstim_high stim_high 0 {vdd}
vstim_low stim_low 0 0
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2
xbuf_re RE stim_high vbench 0 sg13g2_buf_2
xbuf_we WE stim_low vbench 0 sg13g2_buf_2
xbuf_a A stim_high vbench 0 sg13g2_buf_2 $ row 15: all four address bits high
xbuf_row RSEL15 stim_row vbench 0 sg13g2_buf_2

* control
xcontrol CLK RE WE A A A A
+ RBLR AL0 AL1 AL2 AL3 DGATE DGATEB
+ RD_EN WR_EN WD_EN PCHG_N LAT_EN LAT_ENB vdd 0 control
xwires_control PCHG_N LAT_EN LAT_ENB WD_EN DGATE DGATEB 0 wires_control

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

* the decoder's gates on the control's lines
* address inverter and four predecoder inputs on each of AL0 and AL1, inverter and two on AL2 and AL3
XMdec_al0_n 0 AL0 0 0 sg13_lv_nmos w=2.3u l=0.13u ng=5
XMdec_al0_p vdd AL0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=5
XMdec_al1_n 0 AL1 0 0 sg13_lv_nmos w=2.3u l=0.13u ng=5
XMdec_al1_p vdd AL1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=5
XMdec_al2_n 0 AL2 0 0 sg13_lv_nmos w=1.1u l=0.13u ng=3
XMdec_al2_p vdd AL2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=3
XMdec_al3_n 0 AL3 0 0 sg13_lv_nmos w=1.1u l=0.13u ng=3
XMdec_al3_p vdd AL3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=3
* enables of the four read and four write predecoders
XMdec_rden_n 0 RD_EN 0 0 sg13_lv_nmos w=2u l=0.13u ng=4
XMdec_rden_p vdd RD_EN vdd vdd sg13_lv_pmos w=1u l=0.13u ng=4
XMdec_wren_n 0 WR_EN 0 0 sg13_lv_nmos w=2u l=0.13u ng=4
XMdec_wren_p vdd WR_EN vdd vdd sg13_lv_pmos w=1u l=0.13u ng=4

* row 15's read wordline driver
xrdrv15 RSEL15 RWL15 vdd 0 decoder_driver
* RWL15: two read word gates in each of the 16 data cells (the replica cell's two are its own)
XMrow_rwl15 0 RWL15 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=32

* replica column: the cell of row 15, and the word devices of the other rows, whose wordlines stay low (their
* data devices are on)
xreplica_15 0 RWL15 RBLR vddc 0 replica $ write wordline 15 low in a read
XMreplica_word0 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word1 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word2 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word3 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word4 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word5 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word6 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word7 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word8 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word9 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word10 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word11 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word12 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word13 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word14 RBLR 0 0 0 sg13_lv_nmos w=0.2u l=0.13u

* RWL15's and RBLR's runs outside the array
xwires
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ RBLR 0 wires

.save v(rwl15) v(lat_en)
.tran 10p {tstop}

* t_bitline
.meas tran t_bitline trig v(rwl15) val='vdd/2' rise=1 targ v(lat_en) val='vdd/2' rise=1
.end
