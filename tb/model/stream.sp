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

* the core as its periphery and its array, the array at the top level, where the cells' states are set
xdut CLK RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ P0 P1 P2 P3 P4 P5 P6 P7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ vdd 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0_0 RBL0_1 RBL0_2 RBL0_3 RBL0_4 RBL0_5 RBL0_6 RBL0_7 RBL0_8 RBL0_9 RBL0_10 RBL0_11 RBL0_12 RBL0_13 RBL0_14 RBL0_15
+ RBL1_0 RBL1_1 RBL1_2 RBL1_3 RBL1_4 RBL1_5 RBL1_6 RBL1_7 RBL1_8 RBL1_9 RBL1_10 RBL1_11 RBL1_12 RBL1_13 RBL1_14 RBL1_15
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15
+ PLB0 PLB1 PLB2 PLB3 PLB4 PLB5 PLB6 PLB7 PLB8 PLB9 PLB10 PLB11 PLB12 PLB13 PLB14 PLB15
+ RBLR annpred_periphery
xarray
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0_0 RBL0_1 RBL0_2 RBL0_3 RBL0_4 RBL0_5 RBL0_6 RBL0_7 RBL0_8 RBL0_9 RBL0_10 RBL0_11 RBL0_12 RBL0_13 RBL0_14 RBL0_15
+ RBL1_0 RBL1_1 RBL1_2 RBL1_3 RBL1_4 RBL1_5 RBL1_6 RBL1_7 RBL1_8 RBL1_9 RBL1_10 RBL1_11 RBL1_12 RBL1_13 RBL1_14 RBL1_15
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15
+ PLB0 PLB1 PLB2 PLB3 PLB4 PLB5 PLB6 PLB7 PLB8 PLB9 PLB10 PLB11 PLB12 PLB13 PLB14 PLB15
+ RBLR vddc 0 array

* output loads
.include ../stimulus/core_loads.inc

* The operating point goes straight to gmin stepping: plain Newton iterations do not converge on this circuit,
* and skipping them saved a quarter of leakage_core's time at ff (289 s to 220 s) with the same figures.
.option noopiter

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
