* leakage_core: the whole core idle, both data states
* Two cores, CLK, RE, WE and A held low, each input through sg13g2_buf_2 from a bench supply: core 0 holds 0000
* in every row and core 1 ffff, as the cells' initial states (.ic, held through the operating point), with the
* predictor set against the data (1 on core 0, 0 on core 1) so that the read stacks leak. With CLK low the
* precharge is on and the input latches are open; no cycle runs. Their leakage is what each core's own two
* supplies (periphery and cell array) deliver over 10 to 15 ns; the same over 5 to 10 ns shows that it has
* settled. A corner cell's state is checked at the end.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/core.sp

vbench vbench 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
xbuf_clk in_clk low vbench 0 sg13g2_buf_2
xbuf_low in_low low vbench 0 sg13g2_buf_2
xbuf_high in_high high vbench 0 sg13g2_buf_2

vcore0 core0 0 {vdd}
vcorecell0 corecell0 0 {vdd}
xcore0 in_clk in_low in_low in_low in_low in_low in_low
+ in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low
+ in_high in_high in_high in_high in_high in_high in_high in_high
+ xcore0_dout0 xcore0_dout1 xcore0_dout2 xcore0_dout3 xcore0_dout4 xcore0_dout5 xcore0_dout6 xcore0_dout7 xcore0_dout8 xcore0_dout9 xcore0_dout10 xcore0_dout11 xcore0_dout12 xcore0_dout13 xcore0_dout14 xcore0_dout15
+ core0 corecell0 0 annpred_core
vcore1 core1 0 {vdd}
vcorecell1 corecell1 0 {vdd}
xcore1 in_clk in_low in_low in_low in_low in_low in_low
+ in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high
+ in_low in_low in_low in_low in_low in_low in_low in_low
+ xcore1_dout0 xcore1_dout1 xcore1_dout2 xcore1_dout3 xcore1_dout4 xcore1_dout5 xcore1_dout6 xcore1_dout7 xcore1_dout8 xcore1_dout9 xcore1_dout10 xcore1_dout11 xcore1_dout12 xcore1_dout13 xcore1_dout14 xcore1_dout15
+ core1 corecell1 0 annpred_core

* cell states
.include stimulus/leakage_core0.inc
.include stimulus/leakage_core1.inc
* Latches that nothing opens start from a defined state: each core's output latches holding its data as a read
* would leave them, and its data latches holding its DIN, by .ic lines in the two includes above, from the cases'
* dout and data_latch. Left alone, the operating point can put a latch at its balanced point
* (doc/failures/bench-output-latch-operating-point.rst).

.save i(vcore0) i(vcorecell0) i(vcore1) i(vcorecell1)
+ v(xcore0.xarray.xcell_0_0.q) v(xcore0.xarray.xcell_15_15.q) v(xcore0.xarray.xcell_7_7.q)
+ v(xcore1.xarray.xcell_0_0.q) v(xcore1.xarray.xcell_15_15.q) v(xcore1.xarray.xcell_7_7.q)
.tran 0.1n 15n

* currents over two windows: 5 to 10 ns, and 10 to 15 ns (the figure)
.meas tran i_core0_early avg par('-(i(vcore0) + i(vcorecell0))') from=5n to=10n
.meas tran i_core1_early avg par('-(i(vcore1) + i(vcorecell1))') from=5n to=10n
.meas tran i_core0 avg par('-(i(vcore0) + i(vcorecell0))') from=10n to=15n
.meas tran i_core1 avg par('-(i(vcore1) + i(vcorecell1))') from=10n to=15n
.meas tran i_corecell0 avg par('-i(vcorecell0)') from=10n to=15n
.meas tran i_corecell1 avg par('-i(vcorecell1)') from=10n to=15n
* states of three cells (first, middle and last row and column) of each core at the end
.meas tran q0_first find v(xcore0.xarray.xcell_0_0.q) at=15n
.meas tran q0_mid find v(xcore0.xarray.xcell_7_7.q) at=15n
.meas tran q0_last find v(xcore0.xarray.xcell_15_15.q) at=15n
.meas tran q1_first find v(xcore1.xarray.xcell_0_0.q) at=15n
.meas tran q1_mid find v(xcore1.xarray.xcell_7_7.q) at=15n
.meas tran q1_last find v(xcore1.xarray.xcell_15_15.q) at=15n

.meas tran core0_ua param='i_core0 * 1e6'
.meas tran core1_ua param='i_core1 * 1e6'
.meas tran core_worst_ua param='max(core0_ua, core1_ua)'
* change of each core's current from the first window to the second, in percent
.meas tran core0_drift_pct param='(i_core0 - i_core0_early) / i_core0 * 100'
.meas tran core1_drift_pct param='(i_core1 - i_core1_early) / i_core1 * 100'
.meas tran core_cells0_per_bit_na param='i_corecell0 / 256 * 1e9'
.meas tran core_cells1_per_bit_na param='i_corecell1 / 256 * 1e9'
.meas tran states_held param='(q0_first < vdd/2 ? 1 : 0) + (q0_mid < vdd/2 ? 1 : 0) + (q0_last < vdd/2 ? 1 : 0)
+ + (q1_first > vdd/2 ? 1 : 0) + (q1_mid > vdd/2 ? 1 : 0) + (q1_last > vdd/2 ? 1 : 0)'
.end
