* access: clock edge to valid DOUT on a mispredicted read of the far row, at 0.9 V
* The core alone, with PRED held at 0x0F by the bench through sg13g2_buf_2 and every input through sg13g2_buf_2
* from a bench supply. Row 15 is the cells' initial state (.ic, held through the operating point). The read in
* cycle 0 follows what a read whose DOUT equals the pred word leaves (the output latches start holding it); the
* read in cycle 1 follows one whose DOUT is its complement, so DOUT must not move there. It measures the last DOUT
* crossing of each bit after the clock pin rises, and counts wrong bits and bits that move in cycle 1 and the low
* phase after it.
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
.include stimulus/access.inc
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2
vstim_p_high stim_p_high 0 {vdd}
vstim_p_low stim_p_low 0 0
xbuf_p0 P0 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p1 P1 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p2 P2 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p3 P3 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p4 P4 stim_p_low vbench 0 sg13g2_buf_2
xbuf_p5 P5 stim_p_low vbench 0 sg13g2_buf_2
xbuf_p6 P6 stim_p_low vbench 0 sg13g2_buf_2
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

* The operating point goes straight to gmin stepping: plain Newton iterations do not converge on this circuit,
* and skipping them saved a quarter of leakage_core's time at ff (289 s to 220 s) with the same figures.
.option noopiter

* The output latches start holding the pred word, as the read before would leave them, and the data latches (open
* only in a write) DL = 0: .ic lines in the stimulus include, from the case's dout and data_latch.
* The run ends just past the idle cycle's rising edge, which closes the second read's window.
* The print step, which ngspice also takes as the largest time step. doc/simulation-accuracy.rst gives this bench's
* figures at it against a reference at half of it and reltol 1e-5 (make accuracy; --at tstep=50p there).
.param tstep=0.1n
.tran {tstep} {(cycles-0.4)*tclk}

* clock pin edge of the read in cycle 0
.meas tran edge1 when v(clk)='vdd/2' rise=1
.meas tran last0 when v(dout0)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last1 when v(dout1)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last2 when v(dout2)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last3 when v(dout3)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last4 when v(dout4)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last5 when v(dout5)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last6 when v(dout6)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last7 when v(dout7)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last8 when v(dout8)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last9 when v(dout9)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last10 when v(dout10)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last11 when v(dout11)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last12 when v(dout12)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last13 when v(dout13)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last14 when v(dout14)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran last15 when v(dout15)='vdd/2' cross=last from={0.5*tclk} to={1.5*tclk}
.meas tran level0 find v(dout0) at={1.4*tclk}
.meas tran level1 find v(dout1) at={1.4*tclk}
.meas tran level2 find v(dout2) at={1.4*tclk}
.meas tran level3 find v(dout3) at={1.4*tclk}
.meas tran level4 find v(dout4) at={1.4*tclk}
.meas tran level5 find v(dout5) at={1.4*tclk}
.meas tran level6 find v(dout6) at={1.4*tclk}
.meas tran level7 find v(dout7) at={1.4*tclk}
.meas tran level8 find v(dout8) at={1.4*tclk}
.meas tran level9 find v(dout9) at={1.4*tclk}
.meas tran level10 find v(dout10) at={1.4*tclk}
.meas tran level11 find v(dout11) at={1.4*tclk}
.meas tran level12 find v(dout12) at={1.4*tclk}
.meas tran level13 find v(dout13) at={1.4*tclk}
.meas tran level14 find v(dout14) at={1.4*tclk}
.meas tran level15 find v(dout15) at={1.4*tclk}
.meas tran low0 min v(dout0) from={1.5*tclk} to={2.5*tclk}
.meas tran high0 max v(dout0) from={1.5*tclk} to={2.5*tclk}
.meas tran low1 min v(dout1) from={1.5*tclk} to={2.5*tclk}
.meas tran high1 max v(dout1) from={1.5*tclk} to={2.5*tclk}
.meas tran low2 min v(dout2) from={1.5*tclk} to={2.5*tclk}
.meas tran high2 max v(dout2) from={1.5*tclk} to={2.5*tclk}
.meas tran low3 min v(dout3) from={1.5*tclk} to={2.5*tclk}
.meas tran high3 max v(dout3) from={1.5*tclk} to={2.5*tclk}
.meas tran low4 min v(dout4) from={1.5*tclk} to={2.5*tclk}
.meas tran high4 max v(dout4) from={1.5*tclk} to={2.5*tclk}
.meas tran low5 min v(dout5) from={1.5*tclk} to={2.5*tclk}
.meas tran high5 max v(dout5) from={1.5*tclk} to={2.5*tclk}
.meas tran low6 min v(dout6) from={1.5*tclk} to={2.5*tclk}
.meas tran high6 max v(dout6) from={1.5*tclk} to={2.5*tclk}
.meas tran low7 min v(dout7) from={1.5*tclk} to={2.5*tclk}
.meas tran high7 max v(dout7) from={1.5*tclk} to={2.5*tclk}
.meas tran low8 min v(dout8) from={1.5*tclk} to={2.5*tclk}
.meas tran high8 max v(dout8) from={1.5*tclk} to={2.5*tclk}
.meas tran low9 min v(dout9) from={1.5*tclk} to={2.5*tclk}
.meas tran high9 max v(dout9) from={1.5*tclk} to={2.5*tclk}
.meas tran low10 min v(dout10) from={1.5*tclk} to={2.5*tclk}
.meas tran high10 max v(dout10) from={1.5*tclk} to={2.5*tclk}
.meas tran low11 min v(dout11) from={1.5*tclk} to={2.5*tclk}
.meas tran high11 max v(dout11) from={1.5*tclk} to={2.5*tclk}
.meas tran low12 min v(dout12) from={1.5*tclk} to={2.5*tclk}
.meas tran high12 max v(dout12) from={1.5*tclk} to={2.5*tclk}
.meas tran low13 min v(dout13) from={1.5*tclk} to={2.5*tclk}
.meas tran high13 max v(dout13) from={1.5*tclk} to={2.5*tclk}
.meas tran low14 min v(dout14) from={1.5*tclk} to={2.5*tclk}
.meas tran high14 max v(dout14) from={1.5*tclk} to={2.5*tclk}
.meas tran low15 min v(dout15) from={1.5*tclk} to={2.5*tclk}
.meas tran high15 max v(dout15) from={1.5*tclk} to={2.5*tclk}

* worst bit, wrong bits, and bits that move when DOUT must hold
.meas tran last_crossing param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(last0,last1),last2),last3),last4),last5),last6),last7),last8),last9),last10),last11),last12),last13),last14),last15)'
.meas tran t_access_ns param='(last_crossing - edge1) * 1e9'
.meas tran read_errors param='(level0 > vdd/2 ? 1 : 0) + (level1 > vdd/2 ? 1 : 0) + (level2 > vdd/2 ? 1 : 0) + (level3 > vdd/2 ? 1 : 0) + (level4 < vdd/2 ? 1 : 0) + (level5 < vdd/2 ? 1 : 0) + (level6 < vdd/2 ? 1 : 0) + (level7 < vdd/2 ? 1 : 0) + (level8 > vdd/2 ? 1 : 0) + (level9 > vdd/2 ? 1 : 0) + (level10 > vdd/2 ? 1 : 0) + (level11 > vdd/2 ? 1 : 0) + (level12 < vdd/2 ? 1 : 0) + (level13 < vdd/2 ? 1 : 0) + (level14 < vdd/2 ? 1 : 0) + (level15 < vdd/2 ? 1 : 0)'
.meas tran moved_bits param='(high0 - low0 > vdd/2 ? 1 : 0) + (high1 - low1 > vdd/2 ? 1 : 0) + (high2 - low2 > vdd/2 ? 1 : 0) + (high3 - low3 > vdd/2 ? 1 : 0) + (high4 - low4 > vdd/2 ? 1 : 0) + (high5 - low5 > vdd/2 ? 1 : 0) + (high6 - low6 > vdd/2 ? 1 : 0) + (high7 - low7 > vdd/2 ? 1 : 0) + (high8 - low8 > vdd/2 ? 1 : 0) + (high9 - low9 > vdd/2 ? 1 : 0) + (high10 - low10 > vdd/2 ? 1 : 0) + (high11 - low11 > vdd/2 ? 1 : 0) + (high12 - low12 > vdd/2 ? 1 : 0) + (high13 - low13 > vdd/2 ? 1 : 0) + (high14 - low14 > vdd/2 ? 1 : 0) + (high15 - low15 > vdd/2 ? 1 : 0)'
.end
