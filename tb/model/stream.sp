* model_stream: the transistor core on the model's comparison stream, at the corner of the model's energy row
* The core alone, every input through sg13g2_buf_2 from a bench supply. Nine rows hold distinct words, each 8 of its
* 16 bits away from the pred word in use (tests/cases/model_stream.case, preloaded by .ic): PRED is 0x5A for reads
* 0 to 4 and the bench sets 0x3C in the low phase after read 4, as the generator loads PRED on a falling edge, so
* that 4 predictor bits (8 pred line pairs) flip. The energy is the charge of the core's own supplies over reads 1
* to 8, each with the precharge after it. tb/run_model.py compares it with the model on the same stream and judges
* every read's 16 DOUT bits from the waveforms (tb/measure/check_reads.py).
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../cells/core.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p
.param tflip='5*tclk + 0.1*tclk'

* supplies
vcore vdd 0 {vdd}
vcell vddc 0 {vdd}
vbench vbench 0 {vdd}

* inputs
.include ../stimulus/model_stream.inc
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2
* PRED 0x5A, then 0x3C from the low phase after read 4 (bits 1, 2, 5 and 6 flip)
vstim_p_high stim_p_high 0 {vdd}
vstim_p_low stim_p_low 0 0
vstim_p_rise stim_p_rise 0 pwl(0 0 {tflip} 0 {tflip+tedge} {vdd})
vstim_p_fall stim_p_fall 0 pwl(0 {vdd} {tflip} {vdd} {tflip+tedge} 0)
xbuf_p0 P0 stim_p_low vbench 0 sg13g2_buf_2
xbuf_p1 P1 stim_p_fall vbench 0 sg13g2_buf_2
xbuf_p2 P2 stim_p_rise vbench 0 sg13g2_buf_2
xbuf_p3 P3 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p4 P4 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p5 P5 stim_p_rise vbench 0 sg13g2_buf_2
xbuf_p6 P6 stim_p_fall vbench 0 sg13g2_buf_2
xbuf_p7 P7 stim_p_low vbench 0 sg13g2_buf_2

* the core, its array and its output loads
.include ../core_dut.inc

* The run ends just past the idle cycle's rising edge, which closes read 8.
.tran 0.1n {(cycles-0.4)*tclk}

* charge of the core's supplies over reads 1 to 8
.meas tran q_core integ i(vcore) from={1.5*tclk} to={9.5*tclk}
.meas tran q_cell integ i(vcell) from={1.5*tclk} to={9.5*tclk}
.meas tran e_stream_pj param='-(q_core + q_cell) * vdd * 1e12'

.control
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vcore) i(vcell)
run
set wr_singlescale
set wr_vecnames
wrdata model_stream.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
quit
.endc
.end
