* power_joint: the whole macro in one deck, the generator's routed netlist included, on the power bench's stream
* (N = 4, 100 MHz, 50% correct prediction). It is the reference for the power benches' two decks
* (tb/run_power.py), whose sum must come within 2% of it; it runs outside CI (doc/failures/predictor-power.rst).
* The macro with its three rails apart: periphery, cell array and generator, each from its own source at {vdd}.
* Every input goes through sg13g2_buf_2 from a bench supply; each DOUT and PRED drives an sg13g2_inv_1 and 5 fF.
* The 16 words are the cells' initial states (.ic, held through the operating point); the bench resets the
* generator (cycle 0) and reads (cycles 1 to 18). The power is the energy of the three rails over cycles 3 to 18,
* as in the two decks. tb/measure/check_reads.py judges the read data, DOUT glitches and PRED against the window
* average. It prints core_uw (periphery and cell array), predictor_uw (the generator's own rail) and their sum,
* power_uw.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/annpred.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p

* supplies
vcore vdd 0 {vdd}
vcell vddc 0 {vdd}
vlogic vddp 0 {vdd}
vbench vbench 0 {vdd}

* inputs
.include stimulus/power_joint.inc
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2

* the macro as the rest of it and its array, the array at the top level, where the cells' states are set
xdut CLK RST_N RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ NSEL0 NSEL1 NSEL2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7
+ vdd vddp 0
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0_0 RBL0_1 RBL0_2 RBL0_3 RBL0_4 RBL0_5 RBL0_6 RBL0_7 RBL0_8 RBL0_9 RBL0_10 RBL0_11 RBL0_12 RBL0_13 RBL0_14 RBL0_15
+ RBL1_0 RBL1_1 RBL1_2 RBL1_3 RBL1_4 RBL1_5 RBL1_6 RBL1_7 RBL1_8 RBL1_9 RBL1_10 RBL1_11 RBL1_12 RBL1_13 RBL1_14 RBL1_15
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15
+ PLB0 PLB1 PLB2 PLB3 PLB4 PLB5 PLB6 PLB7 PLB8 PLB9 PLB10 PLB11 PLB12 PLB13 PLB14 PLB15
+ RBLR annpred_open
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
.include stimulus/output_loads.inc

* Latches that the reset cycle does not set start from a defined state, held through the operating point: the
* output latches at DOUT = 0 and the data latches (open only in a write) at DL = 0, by .ic lines in the stimulus
* include from the case's dout and data_latch (doc/failures/bench-output-latch-operating-point.rst).

* The operating point goes straight to gmin stepping: plain Newton iterations do not converge on this circuit,
* and skipping them saved a quarter of leakage_core's time at ff (289 s to 220 s) with the same figures.
.option noopiter
* The run ends past the last read's DOUT, which the checker takes 0.9 of a period after its rising edge.
.tran 0.1n {(cycles+0.45)*tclk}

* energy of each rail over the measured cycles, 3 to the case's last
.meas tran q_core integ i(vcore) from={3*tclk} to={cycles*tclk}
.meas tran q_cell integ i(vcell) from={3*tclk} to={cycles*tclk}
.meas tran q_logic integ i(vlogic) from={3*tclk} to={cycles*tclk}
.meas tran core_uw param='-(q_core + q_cell) * vdd / ((cycles - 3) * tclk) * 1e6'
.meas tran predictor_uw param='-q_logic * vdd / ((cycles - 3) * tclk) * 1e6'
.meas tran power_uw param='core_uw + predictor_uw'

.control
save v(clk)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
+ i(vcore) i(vcell) i(vlogic)
run
set wr_singlescale
set wr_vecnames
wrdata power_joint.dat v(clk)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
quit
.endc
.end
