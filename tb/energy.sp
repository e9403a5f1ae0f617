* energy: read energy at 100% and at 0% correct prediction, 0.9 V
* The core alone, with PRED held at 0x5A by the bench through sg13g2_buf_2 and every input through sg13g2_buf_2
* from a bench supply. Rows 0 to 2 hold the pred word and rows 3 to 5 its complement, as the cells' initial states
* (.ic, held through the operating point); the bench reads them (cycles 0 to 5). The energy is the charge that the
* core's own supplies (periphery and cell array) deliver over two reads of each kind, each window holding two
* evaluations and two bitline recharges (in the low phase after each read) of its kind.
* tb/measure/check_reads.py (--held-pred) judges every read's 16 DOUT bits and counts reads whose DOUT moves more than once.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/core.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p

* supplies
vcore vdd 0 {vdd}
vcell vddc 0 {vdd}
vbench vbench 0 {vdd}

* inputs
.include stimulus/energy.inc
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
.include stimulus/core_loads.inc

* The output latches start at DOUT = 0 and the data latches (open only in a write) at DL = 0: .ic lines in the
* stimulus include, from the case's dout and data_latch.

* The operating point goes straight to gmin stepping: plain Newton iterations do not converge on this circuit,
* and skipping them saved a quarter of leakage_core's time at ff (289 s to 220 s) with the same figures.
.option noopiter

* The run ends just past the last cycle's rising edge, before which check_reads samples the last read's DOUT.
* The print step, which ngspice also takes as the largest time step. doc/simulation-accuracy.rst gives this bench's
* figures at it against a reference at half of it and reltol 1e-5 (make accuracy; --at tstep=50p there).
.param tstep=0.1n
.tran {tstep} {(cycles-0.4)*tclk}

* charge over the reads of rows 1 and 2 (100%, cycles 1 and 2) and 4 and 5 (0%, cycles 4 and 5)
.meas tran q_core_100 integ i(vcore) from={1*tclk} to={3*tclk}
.meas tran q_cell_100 integ i(vcell) from={1*tclk} to={3*tclk}
.meas tran q_core_0 integ i(vcore) from={4*tclk} to={6*tclk}
.meas tran q_cell_0 integ i(vcell) from={4*tclk} to={6*tclk}

.meas tran energy_100_pj param='-(q_core_100 + q_cell_100) * vdd / 2 * 1e12'
.meas tran energy_0_pj param='-(q_core_0 + q_cell_0) * vdd / 2 * 1e12'
.meas tran ratio param='energy_100_pj / energy_0_pj'
.meas tran fixed_pj param='energy_100_pj'
.meas tran per_column_fj param='(energy_0_pj - energy_100_pj) / 16 * 1e3'

.control
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vcore) i(vcell)
run
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
quit
.endc
.end
