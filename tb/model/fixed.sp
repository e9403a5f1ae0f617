* model_fixed: the model's fixed part of a read, from the core reading words that are all correctly predicted
* The core alone, every input through sg13g2_buf_2 from a bench supply, PRED held at 0x5A by the bench. Rows 0 and 1
* hold the pred word 0x5A5A and DOUT starts at it (.ic, tests/cases/model_fixed.case), so read 1 moves no read
* bitline and no DOUT bit: what they take is the clock, the input latches and address, the control and its
* replicas, the decoder and one read wordline, and the precharge and strobe of every column.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../cells/core.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p

* supplies
vcore vdd 0 {vdd}
vcell vddc 0 {vdd}
vbench vbench 0 {vdd}

* inputs
.include ../stimulus/model_fixed.inc
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2
vstim_p_high stim_p_high 0 {vdd}
vstim_p_low stim_p_low 0 0
xbuf_p0 P0 stim_p_low vbench 0 sg13g2_buf_2
xbuf_p1 P1 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p2 P2 stim_p_low vbench 0 sg13g2_buf_2
xbuf_p3 P3 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p4 P4 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p5 P5 stim_p_low vbench 0 sg13g2_buf_2
xbuf_p6 P6 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p7 P7 stim_p_low vbench 0 sg13g2_buf_2

* the core, its array and its output loads
.include ../core_dut.inc

* The run ends just past the idle cycle's rising edge, which closes read 1.
.tran 0.1n {(cycles-0.4)*tclk}

* charge of the core's supplies over read 1 and the precharge after it
.meas tran q_core integ i(vcore) from={1.5*tclk} to={2.5*tclk}
.meas tran q_cell integ i(vcell) from={1.5*tclk} to={2.5*tclk}
.meas tran e_fixed_pj param='-(q_core + q_cell) * vdd * 1e12'

* every read gives the pred word, and DOUT holds it throughout
.meas tran dout0_high max v(dout0) from={0.5*tclk} to={2.5*tclk}
.meas tran dout1_low min v(dout1) from={0.5*tclk} to={2.5*tclk}
.meas tran dout2_high max v(dout2) from={0.5*tclk} to={2.5*tclk}
.meas tran dout3_low min v(dout3) from={0.5*tclk} to={2.5*tclk}
.meas tran dout4_low min v(dout4) from={0.5*tclk} to={2.5*tclk}
.meas tran dout5_high max v(dout5) from={0.5*tclk} to={2.5*tclk}
.meas tran dout6_low min v(dout6) from={0.5*tclk} to={2.5*tclk}
.meas tran dout7_high max v(dout7) from={0.5*tclk} to={2.5*tclk}
.meas tran dout8_high max v(dout8) from={0.5*tclk} to={2.5*tclk}
.meas tran dout9_low min v(dout9) from={0.5*tclk} to={2.5*tclk}
.meas tran dout10_high max v(dout10) from={0.5*tclk} to={2.5*tclk}
.meas tran dout11_low min v(dout11) from={0.5*tclk} to={2.5*tclk}
.meas tran dout12_low min v(dout12) from={0.5*tclk} to={2.5*tclk}
.meas tran dout13_high max v(dout13) from={0.5*tclk} to={2.5*tclk}
.meas tran dout14_low min v(dout14) from={0.5*tclk} to={2.5*tclk}
.meas tran dout15_high max v(dout15) from={0.5*tclk} to={2.5*tclk}
.meas tran fixed_errors param='(dout0_high > vdd/2 ? 1 : 0) + (dout1_low < vdd/2 ? 1 : 0) + (dout2_high > vdd/2 ? 1 : 0) + (dout3_low < vdd/2 ? 1 : 0)
+ + (dout4_low < vdd/2 ? 1 : 0) + (dout5_high > vdd/2 ? 1 : 0) + (dout6_low < vdd/2 ? 1 : 0) + (dout7_high > vdd/2 ? 1 : 0)
+ + (dout8_high > vdd/2 ? 1 : 0) + (dout9_low < vdd/2 ? 1 : 0) + (dout10_high > vdd/2 ? 1 : 0) + (dout11_low < vdd/2 ? 1 : 0)
+ + (dout12_low < vdd/2 ? 1 : 0) + (dout13_high > vdd/2 ? 1 : 0) + (dout14_low < vdd/2 ? 1 : 0) + (dout15_high > vdd/2 ? 1 : 0)'
.end
