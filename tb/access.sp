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

* the core, its array and its output loads
.include core_dut.inc

* The output latches start holding the pred word, as the read before would leave them, and the data latches (open
* only in a write) DL = 0: .ic lines in the stimulus include, from the case's dout and data_latch.
* The run ends just past the idle cycle's rising edge, which closes the second read's window.
* The print step, which ngspice also takes as the largest time step: 0.2 ns, where the access time lies within 0.5%
* of a reference at 50 ps and reltol 1e-5, in 15% less CPU than at 0.1 ns (doc/simulation-accuracy.rst).
.param tstep=0.2n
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
