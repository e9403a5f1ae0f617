* image: a 16-row image written and read back through the core, with the predictor generator acting
* The predictor runs as its RTL through d_cosim, because the gate-level netlist made one run take far longer than
* the CPU budget allows; its outputs reach the pred line buffers and the PRED pins through sg13g2_buf_2, and the
* power bench keeps the gate netlist. Every input goes through sg13g2_buf_2 from a bench supply and is held for
* exactly the stated hold time after each rising edge; each DOUT and PRED drives an sg13g2_inv_1 and 5 fF.
* tb/measure/check_reads.py counts wrong reads, reads with more than one DOUT transition and PRED values other than the
* window average, and takes the time from a read wordline falling to a pred line moving.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/core.sp

* clock: 100 MHz from 1.08 V up, 50 MHz below
.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p

* supplies
vcore vdd 0 {vdd}
vcell vddc 0 {vdd}
vbench vbench 0 {vdd}

* inputs
.include stimulus/image.inc
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2

* the core as its periphery and its array, the array at the top level, where the cells' states are set
xperiphery CLK RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7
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

* predictor RTL
* One threshold at half supply: a band between in_low and in_high gives an unknown value while an edge crosses it,
* and the RTL took both 0 to x and x to 1 as rising edges, clocking its flip-flops twice.
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model predictor_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/predictor_cosim.vvp"]
asample [CLK RST_N RE WE NSEL0 NSEL1 NSEL2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15]
+ [d_clk d_rst_n d_re d_we d_nsel0 d_nsel1 d_nsel2
+ d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7
+ d_dout8 d_dout9 d_dout10 d_dout11 d_dout12 d_dout13 d_dout14 d_dout15] to_digital
apredictor [d_clk d_rst_n d_re d_we d_nsel0 d_nsel1 d_nsel2
+ d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7
+ d_dout8 d_dout9 d_dout10 d_dout11 d_dout12 d_dout13 d_dout14 d_dout15]
+ [d_pred0 d_pred1 d_pred2 d_pred3 d_pred4 d_pred5 d_pred6 d_pred7] predictor_rtl
adrive [d_pred0 d_pred1 d_pred2 d_pred3 d_pred4 d_pred5 d_pred6 d_pred7]
+ [rtl_pred0 rtl_pred1 rtl_pred2 rtl_pred3 rtl_pred4 rtl_pred5 rtl_pred6 rtl_pred7] to_analog
xbuf_pred0 PRED0 rtl_pred0 vdd 0 sg13g2_buf_2
xbuf_pred1 PRED1 rtl_pred1 vdd 0 sg13g2_buf_2
xbuf_pred2 PRED2 rtl_pred2 vdd 0 sg13g2_buf_2
xbuf_pred3 PRED3 rtl_pred3 vdd 0 sg13g2_buf_2
xbuf_pred4 PRED4 rtl_pred4 vdd 0 sg13g2_buf_2
xbuf_pred5 PRED5 rtl_pred5 vdd 0 sg13g2_buf_2
xbuf_pred6 PRED6 rtl_pred6 vdd 0 sg13g2_buf_2
xbuf_pred7 PRED7 rtl_pred7 vdd 0 sg13g2_buf_2

* output loads
.include stimulus/output_loads.inc

* Output latches start holding DOUT = 0 (latchb high drives DOUT low), and the data latches DL = 0: .ic lines in
* the stimulus include, from the case's dout and data_latch. Without a state the operating point at ss
* put every output latch at its balanced point (latch = latchb = 0.44 V, DOUT at 0.83 V), and bits 7 and 15
* resolved only in the first write cycle, after the pred lines had moved, which counted as a glitch. In silicon
* the latch resolves at power-up; DOUT is undefined until the first read.

* The operating point goes straight to gmin stepping: plain Newton iterations do not converge on this circuit,
* and skipping them saved a quarter of leakage_core's time at ff (289 s to 220 s) with the same figures.
.option noopiter

* The run ends just past the last cycle's rising edge, before which check_reads takes the last PRED.
* The print step, which ngspice also takes as the largest time step. doc/simulation-accuracy.rst gives this bench's
* figures at it against a reference at half of it and reltol 1e-5 (make accuracy; --at tstep=50p there).
.param tstep=0.1n
* reltol 3e-4 over signoff's 1e-4: the cheapest setting whose figures agree with the reference at tt and at fs
* (1e-3 moves pred_margin at fs by 1.03%), in three quarters of the CPU time (doc/simulation-accuracy.rst); a run
* given --at reltol=X takes X
.option reltol=3e-4
.tran {tstep} {(cycles-0.4)*tclk}

.control
* With an XSPICE device in the circuit ngspice lowers trtol from its default of 7 to 1 for the whole circuit,
* which made a run at tt take over 30 minutes; xtrtol keeps the default that every other bench uses.
set xtrtol=7
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(pl0) v(pl1) v(pl2) v(pl3) v(pl4) v(pl5) v(pl6) v(pl7) v(pl8) v(pl9) v(pl10) v(pl11) v(pl12) v(pl13) v(pl14) v(pl15)
run
set wr_singlescale
set wr_vecnames
wrdata image.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(pl0) v(pl1) v(pl2) v(pl3) v(pl4) v(pl5) v(pl6) v(pl7) v(pl8) v(pl9) v(pl10) v(pl11) v(pl12) v(pl13) v(pl14) v(pl15)
quit
.endc
.end
