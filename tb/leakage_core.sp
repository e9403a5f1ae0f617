* leakage_core: the whole core idle, both data states
* The core idles with CLK low (precharge on, input latches open, no access), its inputs driven through
* sg13g2_buf_2 from a bench supply, once with every cell at 0 and the predictor at 1 and once the other way.
* Its leakage is what its own two supplies (periphery and cell array) deliver, once the start-up has settled.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/core.sp

* whole core, idle, in both states
vbench vbench 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
xbuf_clk in_clk low vbench 0 sg13g2_buf_2
xbuf_re in_re low vbench 0 sg13g2_buf_2
xbuf_we in_we low vbench 0 sg13g2_buf_2
xbuf_a in_a low vbench 0 sg13g2_buf_2
xbuf_din in_din low vbench 0 sg13g2_buf_2
xbuf_p0 pred_low low vbench 0 sg13g2_buf_2
xbuf_p1 pred_high high vbench 0 sg13g2_buf_2
vcore0 core0 0 {vdd}
vcorecell0 corecell0 0 {vdd}
xcore0 in_clk in_re in_we in_a in_a in_a in_a
+ in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din
+ pred_high pred_high pred_high pred_high pred_high pred_high pred_high pred_high
+ xcore0_dout0 xcore0_dout1 xcore0_dout2 xcore0_dout3 xcore0_dout4 xcore0_dout5 xcore0_dout6 xcore0_dout7 xcore0_dout8 xcore0_dout9 xcore0_dout10 xcore0_dout11 xcore0_dout12 xcore0_dout13 xcore0_dout14 xcore0_dout15
+ core0 corecell0 0 annpred_core
.include leakage_core0.inc
vcore1 core1 0 {vdd}
vcorecell1 corecell1 0 {vdd}
xcore1 in_clk in_re in_we in_a in_a in_a in_a
+ in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din in_din
+ pred_low pred_low pred_low pred_low pred_low pred_low pred_low pred_low
+ xcore1_dout0 xcore1_dout1 xcore1_dout2 xcore1_dout3 xcore1_dout4 xcore1_dout5 xcore1_dout6 xcore1_dout7 xcore1_dout8 xcore1_dout9 xcore1_dout10 xcore1_dout11 xcore1_dout12 xcore1_dout13 xcore1_dout14 xcore1_dout15
+ core1 corecell1 0 annpred_core
.include leakage_core1.inc

.tran 0.1n 30n

* currents once the start-up has settled (about 20 ns)
.meas tran i_core0 avg par('-(i(vcore0) + i(vcorecell0))') from=25n to=30n
.meas tran i_core1 avg par('-(i(vcore1) + i(vcorecell1))') from=25n to=30n
.meas tran i_corecell0 avg par('-i(vcorecell0)') from=25n to=30n
.meas tran i_corecell1 avg par('-i(vcorecell1)') from=25n to=30n
.meas tran q_state0 find v(xcore0.xarray.xcell_7_7.q) at=30n
.meas tran q_state1 find v(xcore1.xarray.xcell_7_7.q) at=30n

.meas tran core0_ua param='i_core0 * 1e6'
.meas tran core1_ua param='i_core1 * 1e6'
.meas tran core_worst_ua param='max(core0_ua, core1_ua)'
.meas tran core_cells0_per_bit_na param='i_corecell0 / 256 * 1e9'
.meas tran core_cells1_per_bit_na param='i_corecell1 / 256 * 1e9'
.meas tran states_held param='(q_state0 < vdd/2 ? 1 : 0) + (q_state1 > vdd/2 ? 1 : 0)'
.end
