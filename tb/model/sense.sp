* model_sense: output latches' strobe to DOUT on a mispredicted column, the model's t_sense
* A miss lets RBL0 fall (pred 0, stored 1: DOUT rises) or RBL1 (pred 1, stored 0: DOUT falls), so two copies of
* column 15's sense take one miss each, and t_sense is the slower. Each falling bitline is a kit buffer edge on its
* line's wire in the drawn array (model_sense_loads.inc, typed out by tb/column_loads.py; tb/run_slice.py runs this
* deck), falling with the replica bitline, so the select has settled before the strobe, as the replica ensures in
* a read. The strobe is the control's own: the control whole, its replica bitline from a kit buffer edge once the
* clock pin is high, and on LAT_EN and LAT_ENB the gates of the 16 columns and the wire along the array. DOUT
* carries the benches' load (tb/stimulus/core_loads.inc: sg13g2_inv_1 and 5 fF) and the gates of the two inputs
* that the synthesised predictor generator puts on DOUT15 (build/predictor/predictor.sp: one of sg13g2_nand2_1 and
* one of sg13g2_xnor2_1), as gate-capacitor devices; the cells themselves gave t_sense 2.5 ps longer at tt and
* 3.7 ps at ss.
.include sg13g2_stdcell.spice
.include ../../cells/control.sp
.include ../../cells/sense.sp
.include ../../cells/wires.sp
.include model_sense_loads.inc

.param tedge=50p
.param tread=1n
* With the miss bitlines falling 1 ns before the replica's, t_sense moved by under 0.2 ps at ss and at ff.
.param tfall='tread + 2n'
.param tstop='tfall + 12n'

* supplies
vcore vdd 0 {vdd}
vbench vbench 0 {vdd}

* inputs: a read, the clock pin rising once, then the replica bitline and each miss's bitline falling
vstim_clk stim_clk 0 pwl(0 0 {tread} 0 {tread+tedge} {vdd})
vstim_fall stim_fall 0 pwl(0 {vdd} {tfall} {vdd} {tfall+tedge} 0)
vstim_high stim_high 0 {vdd}
vstim_low stim_low 0 0
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2
xbuf_re RE stim_high vbench 0 sg13g2_buf_2
xbuf_we WE stim_low vbench 0 sg13g2_buf_2
xbuf_a A stim_high vbench 0 sg13g2_buf_2
xbuf_rblr RBLR stim_fall vbench 0 sg13g2_buf_2
xbuf_rbl0 RBL0_RISE stim_fall vbench 0 sg13g2_buf_2
xbuf_rbl1 RBL1_FALL stim_fall vbench 0 sg13g2_buf_2

* control
xcontrol CLK RE WE A A A A
+ RBLR AL0 AL1 AL2 AL3 DGATE DGATEB
+ RD_EN WR_EN WD_EN PCHG_N LAT_EN LAT_ENB vdd 0 control
xwires_control PCHG_N LAT_EN LAT_ENB WD_EN DGATE DGATEB 0 wires_control

* two copies of column 15's sense; a column's other bitline stays precharged, its pred lines are at the rails
xsense_rise RBL0_RISE vdd 0 vdd LAT_EN LAT_ENB DOUT_RISE vdd 0 sense $ pred 0: PRED low, PREDB high
xsense_fall vdd RBL1_FALL vdd 0 LAT_EN LAT_ENB DOUT_FALL vdd 0 sense $ pred 1: PRED high, PREDB low

* on the control's lines: the other 14 senses, the 16 precharges and write drivers, the 16 data latches
XMcols_pchg vdd PCHG_N vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=32 $ two precharge devices a column
XMcols_laten_n 0 LAT_EN 0 0 sg13_lv_nmos w=4.2u l=0.13u ng=14
XMcols_laten_p vdd LAT_EN vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=14
XMcols_latenb_n 0 LAT_ENB 0 0 sg13_lv_nmos w=2.1u l=0.13u ng=14
XMcols_latenb_p vdd LAT_ENB vdd vdd sg13_lv_pmos w=7u l=0.13u ng=14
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

* output loads: the benches', and the predictor generator's two inputs as their gates (the B input of
* sg13g2_nand2_1, two devices, and of sg13g2_xnor2_1, four)
xload_rise next_rise DOUT_RISE vbench 0 sg13g2_inv_1
cload_rise DOUT_RISE 0 5f
XMpred_rise_n 0 DOUT_RISE 0 0 sg13_lv_nmos w=2.12u l=0.13u ng=3 $ 0.74u, 0.64u and 0.74u
XMpred_rise_p vbench DOUT_RISE vbench vbench sg13_lv_pmos w=3.08u l=0.13u ng=3 $ 1.12u, 1.12u and 0.84u
xload_fall next_fall DOUT_FALL vbench 0 sg13g2_inv_1
cload_fall DOUT_FALL 0 5f
XMpred_fall_n 0 DOUT_FALL 0 0 sg13_lv_nmos w=2.12u l=0.13u ng=3 $ as XMpred_rise_n
XMpred_fall_p vbench DOUT_FALL vbench vbench sg13_lv_pmos w=3.08u l=0.13u ng=3 $ as XMpred_rise_p

* output latches holding the pred bit, as the read before left them
.ic v(xsense_rise.latchb)={vdd} v(xsense_rise.latch)=0 v(xsense_fall.latchb)=0 v(xsense_fall.latch)={vdd}

.save v(lat_en) v(dout_rise) v(dout_fall)
.tran 10p {tstop}

* t_sense: the slower of the two misses
.meas tran t_sense_rise trig v(lat_en) val='vdd/2' rise=1 targ v(dout_rise) val='vdd/2' rise=1
.meas tran t_sense_fall trig v(lat_en) val='vdd/2' rise=1 targ v(dout_fall) val='vdd/2' fall=1
.meas tran t_sense param='max(t_sense_rise, t_sense_fall)'
.end
