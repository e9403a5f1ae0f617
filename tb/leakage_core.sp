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

* each core as its periphery and its array, the arrays at the top level, where the cells' states are set
vcore0 core0 0 {vdd}
vcorecell0 corecell0 0 {vdd}
xperiphery0 in_clk in_low in_low in_low in_low in_low in_low
+ in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low in_low
+ in_high in_high in_high in_high in_high in_high in_high in_high
+ core0_dout0 core0_dout1 core0_dout2 core0_dout3 core0_dout4 core0_dout5 core0_dout6 core0_dout7 core0_dout8 core0_dout9 core0_dout10 core0_dout11 core0_dout12 core0_dout13 core0_dout14 core0_dout15
+ core0 0
+ core0_rwl0 core0_rwl1 core0_rwl2 core0_rwl3 core0_rwl4 core0_rwl5 core0_rwl6 core0_rwl7 core0_rwl8 core0_rwl9 core0_rwl10 core0_rwl11 core0_rwl12 core0_rwl13 core0_rwl14 core0_rwl15
+ core0_wwl0 core0_wwl1 core0_wwl2 core0_wwl3 core0_wwl4 core0_wwl5 core0_wwl6 core0_wwl7 core0_wwl8 core0_wwl9 core0_wwl10 core0_wwl11 core0_wwl12 core0_wwl13 core0_wwl14 core0_wwl15
+ core0_bl0 core0_bl1 core0_bl2 core0_bl3 core0_bl4 core0_bl5 core0_bl6 core0_bl7 core0_bl8 core0_bl9 core0_bl10 core0_bl11 core0_bl12 core0_bl13 core0_bl14 core0_bl15
+ core0_blb0 core0_blb1 core0_blb2 core0_blb3 core0_blb4 core0_blb5 core0_blb6 core0_blb7 core0_blb8 core0_blb9 core0_blb10 core0_blb11 core0_blb12 core0_blb13 core0_blb14 core0_blb15
+ core0_rbl0_0 core0_rbl0_1 core0_rbl0_2 core0_rbl0_3 core0_rbl0_4 core0_rbl0_5 core0_rbl0_6 core0_rbl0_7 core0_rbl0_8 core0_rbl0_9 core0_rbl0_10 core0_rbl0_11 core0_rbl0_12 core0_rbl0_13 core0_rbl0_14 core0_rbl0_15
+ core0_rbl1_0 core0_rbl1_1 core0_rbl1_2 core0_rbl1_3 core0_rbl1_4 core0_rbl1_5 core0_rbl1_6 core0_rbl1_7 core0_rbl1_8 core0_rbl1_9 core0_rbl1_10 core0_rbl1_11 core0_rbl1_12 core0_rbl1_13 core0_rbl1_14 core0_rbl1_15
+ core0_pl0 core0_pl1 core0_pl2 core0_pl3 core0_pl4 core0_pl5 core0_pl6 core0_pl7 core0_pl8 core0_pl9 core0_pl10 core0_pl11 core0_pl12 core0_pl13 core0_pl14 core0_pl15
+ core0_plb0 core0_plb1 core0_plb2 core0_plb3 core0_plb4 core0_plb5 core0_plb6 core0_plb7 core0_plb8 core0_plb9 core0_plb10 core0_plb11 core0_plb12 core0_plb13 core0_plb14 core0_plb15
+ core0_rblr annpred_periphery
xarray0
+ core0_rwl0 core0_rwl1 core0_rwl2 core0_rwl3 core0_rwl4 core0_rwl5 core0_rwl6 core0_rwl7 core0_rwl8 core0_rwl9 core0_rwl10 core0_rwl11 core0_rwl12 core0_rwl13 core0_rwl14 core0_rwl15
+ core0_wwl0 core0_wwl1 core0_wwl2 core0_wwl3 core0_wwl4 core0_wwl5 core0_wwl6 core0_wwl7 core0_wwl8 core0_wwl9 core0_wwl10 core0_wwl11 core0_wwl12 core0_wwl13 core0_wwl14 core0_wwl15
+ core0_bl0 core0_bl1 core0_bl2 core0_bl3 core0_bl4 core0_bl5 core0_bl6 core0_bl7 core0_bl8 core0_bl9 core0_bl10 core0_bl11 core0_bl12 core0_bl13 core0_bl14 core0_bl15
+ core0_blb0 core0_blb1 core0_blb2 core0_blb3 core0_blb4 core0_blb5 core0_blb6 core0_blb7 core0_blb8 core0_blb9 core0_blb10 core0_blb11 core0_blb12 core0_blb13 core0_blb14 core0_blb15
+ core0_rbl0_0 core0_rbl0_1 core0_rbl0_2 core0_rbl0_3 core0_rbl0_4 core0_rbl0_5 core0_rbl0_6 core0_rbl0_7 core0_rbl0_8 core0_rbl0_9 core0_rbl0_10 core0_rbl0_11 core0_rbl0_12 core0_rbl0_13 core0_rbl0_14 core0_rbl0_15
+ core0_rbl1_0 core0_rbl1_1 core0_rbl1_2 core0_rbl1_3 core0_rbl1_4 core0_rbl1_5 core0_rbl1_6 core0_rbl1_7 core0_rbl1_8 core0_rbl1_9 core0_rbl1_10 core0_rbl1_11 core0_rbl1_12 core0_rbl1_13 core0_rbl1_14 core0_rbl1_15
+ core0_pl0 core0_pl1 core0_pl2 core0_pl3 core0_pl4 core0_pl5 core0_pl6 core0_pl7 core0_pl8 core0_pl9 core0_pl10 core0_pl11 core0_pl12 core0_pl13 core0_pl14 core0_pl15
+ core0_plb0 core0_plb1 core0_plb2 core0_plb3 core0_plb4 core0_plb5 core0_plb6 core0_plb7 core0_plb8 core0_plb9 core0_plb10 core0_plb11 core0_plb12 core0_plb13 core0_plb14 core0_plb15
+ core0_rblr corecell0 0 array
vcore1 core1 0 {vdd}
vcorecell1 corecell1 0 {vdd}
xperiphery1 in_clk in_low in_low in_low in_low in_low in_low
+ in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high in_high
+ in_low in_low in_low in_low in_low in_low in_low in_low
+ core1_dout0 core1_dout1 core1_dout2 core1_dout3 core1_dout4 core1_dout5 core1_dout6 core1_dout7 core1_dout8 core1_dout9 core1_dout10 core1_dout11 core1_dout12 core1_dout13 core1_dout14 core1_dout15
+ core1 0
+ core1_rwl0 core1_rwl1 core1_rwl2 core1_rwl3 core1_rwl4 core1_rwl5 core1_rwl6 core1_rwl7 core1_rwl8 core1_rwl9 core1_rwl10 core1_rwl11 core1_rwl12 core1_rwl13 core1_rwl14 core1_rwl15
+ core1_wwl0 core1_wwl1 core1_wwl2 core1_wwl3 core1_wwl4 core1_wwl5 core1_wwl6 core1_wwl7 core1_wwl8 core1_wwl9 core1_wwl10 core1_wwl11 core1_wwl12 core1_wwl13 core1_wwl14 core1_wwl15
+ core1_bl0 core1_bl1 core1_bl2 core1_bl3 core1_bl4 core1_bl5 core1_bl6 core1_bl7 core1_bl8 core1_bl9 core1_bl10 core1_bl11 core1_bl12 core1_bl13 core1_bl14 core1_bl15
+ core1_blb0 core1_blb1 core1_blb2 core1_blb3 core1_blb4 core1_blb5 core1_blb6 core1_blb7 core1_blb8 core1_blb9 core1_blb10 core1_blb11 core1_blb12 core1_blb13 core1_blb14 core1_blb15
+ core1_rbl0_0 core1_rbl0_1 core1_rbl0_2 core1_rbl0_3 core1_rbl0_4 core1_rbl0_5 core1_rbl0_6 core1_rbl0_7 core1_rbl0_8 core1_rbl0_9 core1_rbl0_10 core1_rbl0_11 core1_rbl0_12 core1_rbl0_13 core1_rbl0_14 core1_rbl0_15
+ core1_rbl1_0 core1_rbl1_1 core1_rbl1_2 core1_rbl1_3 core1_rbl1_4 core1_rbl1_5 core1_rbl1_6 core1_rbl1_7 core1_rbl1_8 core1_rbl1_9 core1_rbl1_10 core1_rbl1_11 core1_rbl1_12 core1_rbl1_13 core1_rbl1_14 core1_rbl1_15
+ core1_pl0 core1_pl1 core1_pl2 core1_pl3 core1_pl4 core1_pl5 core1_pl6 core1_pl7 core1_pl8 core1_pl9 core1_pl10 core1_pl11 core1_pl12 core1_pl13 core1_pl14 core1_pl15
+ core1_plb0 core1_plb1 core1_plb2 core1_plb3 core1_plb4 core1_plb5 core1_plb6 core1_plb7 core1_plb8 core1_plb9 core1_plb10 core1_plb11 core1_plb12 core1_plb13 core1_plb14 core1_plb15
+ core1_rblr annpred_periphery
xarray1
+ core1_rwl0 core1_rwl1 core1_rwl2 core1_rwl3 core1_rwl4 core1_rwl5 core1_rwl6 core1_rwl7 core1_rwl8 core1_rwl9 core1_rwl10 core1_rwl11 core1_rwl12 core1_rwl13 core1_rwl14 core1_rwl15
+ core1_wwl0 core1_wwl1 core1_wwl2 core1_wwl3 core1_wwl4 core1_wwl5 core1_wwl6 core1_wwl7 core1_wwl8 core1_wwl9 core1_wwl10 core1_wwl11 core1_wwl12 core1_wwl13 core1_wwl14 core1_wwl15
+ core1_bl0 core1_bl1 core1_bl2 core1_bl3 core1_bl4 core1_bl5 core1_bl6 core1_bl7 core1_bl8 core1_bl9 core1_bl10 core1_bl11 core1_bl12 core1_bl13 core1_bl14 core1_bl15
+ core1_blb0 core1_blb1 core1_blb2 core1_blb3 core1_blb4 core1_blb5 core1_blb6 core1_blb7 core1_blb8 core1_blb9 core1_blb10 core1_blb11 core1_blb12 core1_blb13 core1_blb14 core1_blb15
+ core1_rbl0_0 core1_rbl0_1 core1_rbl0_2 core1_rbl0_3 core1_rbl0_4 core1_rbl0_5 core1_rbl0_6 core1_rbl0_7 core1_rbl0_8 core1_rbl0_9 core1_rbl0_10 core1_rbl0_11 core1_rbl0_12 core1_rbl0_13 core1_rbl0_14 core1_rbl0_15
+ core1_rbl1_0 core1_rbl1_1 core1_rbl1_2 core1_rbl1_3 core1_rbl1_4 core1_rbl1_5 core1_rbl1_6 core1_rbl1_7 core1_rbl1_8 core1_rbl1_9 core1_rbl1_10 core1_rbl1_11 core1_rbl1_12 core1_rbl1_13 core1_rbl1_14 core1_rbl1_15
+ core1_pl0 core1_pl1 core1_pl2 core1_pl3 core1_pl4 core1_pl5 core1_pl6 core1_pl7 core1_pl8 core1_pl9 core1_pl10 core1_pl11 core1_pl12 core1_pl13 core1_pl14 core1_pl15
+ core1_plb0 core1_plb1 core1_plb2 core1_plb3 core1_plb4 core1_plb5 core1_plb6 core1_plb7 core1_plb8 core1_plb9 core1_plb10 core1_plb11 core1_plb12 core1_plb13 core1_plb14 core1_plb15
+ core1_rblr corecell1 0 array

* cell states
.include stimulus/leakage_core0.inc
.include stimulus/leakage_core1.inc
* Latches that nothing opens start from a defined state: each core's output latches holding its data as a read
* would leave them, and its data latches holding its DIN, by .ic lines in the two includes above, from the cases'
* dout and data_latch. Left alone, the operating point can put a latch at its balanced point
* (doc/failures/bench-output-latch-operating-point.rst).

.save i(vcore0) i(vcorecell0) i(vcore1) i(vcorecell1)
+ v(xarray0.xcell_0_0.q) v(xarray0.xcell_15_15.q) v(xarray0.xcell_7_7.q)
+ v(xarray1.xcell_0_0.q) v(xarray1.xcell_15_15.q) v(xarray1.xcell_7_7.q)
* The operating point goes straight to gmin stepping: plain Newton iterations do not converge on this circuit,
* and skipping them saved a quarter of leakage_core's time at ff (289 s to 220 s) with the same figures.
.option noopiter
.tran 0.1n 15n

* currents over two windows: 5 to 10 ns, and 10 to 15 ns (the figure)
.meas tran i_core0_early avg par('-(i(vcore0) + i(vcorecell0))') from=5n to=10n
.meas tran i_core1_early avg par('-(i(vcore1) + i(vcorecell1))') from=5n to=10n
.meas tran i_core0 avg par('-(i(vcore0) + i(vcorecell0))') from=10n to=15n
.meas tran i_core1 avg par('-(i(vcore1) + i(vcorecell1))') from=10n to=15n
.meas tran i_corecell0 avg par('-i(vcorecell0)') from=10n to=15n
.meas tran i_corecell1 avg par('-i(vcorecell1)') from=10n to=15n
* states of three cells (first, middle and last row and column) of each core at the end
.meas tran q0_first find v(xarray0.xcell_0_0.q) at=15n
.meas tran q0_mid find v(xarray0.xcell_7_7.q) at=15n
.meas tran q0_last find v(xarray0.xcell_15_15.q) at=15n
.meas tran q1_first find v(xarray1.xcell_0_0.q) at=15n
.meas tran q1_mid find v(xarray1.xcell_7_7.q) at=15n
.meas tran q1_last find v(xarray1.xcell_15_15.q) at=15n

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
