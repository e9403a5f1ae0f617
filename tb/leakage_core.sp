* leakage_core: the whole core idle, both data states
* Two cores share CLK, RE, WE and A, each through sg13g2_buf_2 from a bench supply. In cycles 0 to 15 the bench
* writes every row, 0000 into core 0 and ffff into core 1, with the predictor set against the data (1 on core 0,
* 0 on core 1) so that the read stacks leak. Then the cores idle with CLK low (precharge on, input latches
* open, no access). Their leakage is what each core's own two supplies (periphery and cell array) deliver over
* the last 5 ns, 15 ns after the last write; a corner cell's state is checked at the end.
* The cells are not given a state at the operating point: the writes set every one of them.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/core.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p

vbench vbench 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
* 16 clock pulses, then CLK low
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk} 16)
* write in cycles 0 to 15, row k in cycle k; A and WE change the hold time after a rising edge
vstim_we stim_we 0 pwl(0 {vdd} {15.5*tclk+thold} {vdd} {15.5*tclk+thold+tedge} 0)
vstim_a0 stim_a0 0 pulse(0 {vdd} {0.5*tclk+thold} {tedge} {tedge} {tclk-tedge} {2*tclk})
vstim_a1 stim_a1 0 pulse(0 {vdd} {1.5*tclk+thold} {tedge} {tedge} {2*tclk-tedge} {4*tclk})
vstim_a2 stim_a2 0 pulse(0 {vdd} {3.5*tclk+thold} {tedge} {tedge} {4*tclk-tedge} {8*tclk})
vstim_a3 stim_a3 0 pulse(0 {vdd} {7.5*tclk+thold} {tedge} {tedge} {8*tclk-tedge} {16*tclk} 1)
xbuf_clk in_clk stim_clk vbench 0 sg13g2_buf_2
xbuf_re in_re low vbench 0 sg13g2_buf_2
xbuf_we in_we stim_we vbench 0 sg13g2_buf_2
xbuf_a0 in_a0 stim_a0 vbench 0 sg13g2_buf_2
xbuf_a1 in_a1 stim_a1 vbench 0 sg13g2_buf_2
xbuf_a2 in_a2 stim_a2 vbench 0 sg13g2_buf_2
xbuf_a3 in_a3 stim_a3 vbench 0 sg13g2_buf_2
xbuf_low in_low low vbench 0 sg13g2_buf_2
xbuf_high in_high high vbench 0 sg13g2_buf_2

vcore0 core0 0 {vdd}
vcorecell0 corecell0 0 {vdd}
xcore0 in_clk in_re in_we in_a0 in_a1 in_a2 in_a3
+ in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low
+ in_high in_high in_high in_high in_high in_high in_high in_high
+ xcore0_dout0 xcore0_dout1 xcore0_dout2 xcore0_dout3 xcore0_dout4 xcore0_dout5 xcore0_dout6 xcore0_dout7 xcore0_dout8 xcore0_dout9 xcore0_dout10 xcore0_dout11 xcore0_dout12 xcore0_dout13 xcore0_dout14 xcore0_dout15
+ core0 corecell0 0 annpred_core
vcore1 core1 0 {vdd}
vcorecell1 corecell1 0 {vdd}
xcore1 in_clk in_re in_we in_a0 in_a1 in_a2 in_a3
+ in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high
+ in_low in_low in_low in_low in_low in_low in_low in_low
+ xcore1_dout0 xcore1_dout1 xcore1_dout2 xcore1_dout3 xcore1_dout4 xcore1_dout5 xcore1_dout6 xcore1_dout7 xcore1_dout8 xcore1_dout9 xcore1_dout10 xcore1_dout11 xcore1_dout12 xcore1_dout13 xcore1_dout14 xcore1_dout15
+ core1 corecell1 0 annpred_core

.save i(vcore0) i(vcorecell0) i(vcore1) i(vcorecell1) v(in_clk)
+ v(xcore0.xarray.xcell_0_0.q) v(xcore0.xarray.xcell_15_15.q) v(xcore0.xarray.xcell_7_7.q)
+ v(xcore1.xarray.xcell_0_0.q) v(xcore1.xarray.xcell_15_15.q) v(xcore1.xarray.xcell_7_7.q)
.tran 0.1n {17*tclk+20n}

* currents over the last 5 ns
.meas tran i_core0 avg par('-(i(vcore0) + i(vcorecell0))') from={17*tclk+15n} to={17*tclk+20n}
.meas tran i_core1 avg par('-(i(vcore1) + i(vcorecell1))') from={17*tclk+15n} to={17*tclk+20n}
.meas tran i_corecell0 avg par('-i(vcorecell0)') from={17*tclk+15n} to={17*tclk+20n}
.meas tran i_corecell1 avg par('-i(vcorecell1)') from={17*tclk+15n} to={17*tclk+20n}
* states of three cells (first, middle and last row and column) of each core at the end
.meas tran q0_first find v(xcore0.xarray.xcell_0_0.q) at={17*tclk+20n}
.meas tran q0_mid find v(xcore0.xarray.xcell_7_7.q) at={17*tclk+20n}
.meas tran q0_last find v(xcore0.xarray.xcell_15_15.q) at={17*tclk+20n}
.meas tran q1_first find v(xcore1.xarray.xcell_0_0.q) at={17*tclk+20n}
.meas tran q1_mid find v(xcore1.xarray.xcell_7_7.q) at={17*tclk+20n}
.meas tran q1_last find v(xcore1.xarray.xcell_15_15.q) at={17*tclk+20n}

.meas tran core0_ua param='i_core0 * 1e6'
.meas tran core1_ua param='i_core1 * 1e6'
.meas tran core_worst_ua param='max(core0_ua, core1_ua)'
.meas tran core_cells0_per_bit_na param='i_corecell0 / 256 * 1e9'
.meas tran core_cells1_per_bit_na param='i_corecell1 / 256 * 1e9'
.meas tran states_held param='(q0_first < vdd/2 ? 1 : 0) + (q0_mid < vdd/2 ? 1 : 0) + (q0_last < vdd/2 ? 1 : 0)
+ + (q1_first > vdd/2 ? 1 : 0) + (q1_mid > vdd/2 ? 1 : 0) + (q1_last > vdd/2 ? 1 : 0)'
.end
