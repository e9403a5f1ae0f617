* power: the whole macro, predictor gates included, reading at 100 MHz with 50% correct prediction
* The macro with its three rails apart: periphery, cell array and predictor, each from its own source at {vdd}.
* Every input goes through sg13g2_buf_2 from a bench supply; each DOUT and PRED drives an sg13g2_inv_1 and 5 fF.
* The 16 words are the cells' initial states (.ic, held through the operating point); the bench resets the
* predictor (cycle 0) and reads (cycles 1 to 18). The power is the energy of the three rails over the 16 steady
* read cycles 3 to 18, one whole predictor window at N = 4: each of the 16 words once in each of a read's
* evaluation (cycles 3 to 18), its bitline recharge (in the low phase after it) and the predictor's add of it (on
* the next rising edge), and the window's one PRED load (the falling edge that ends cycle 17). The bench measured
* 19 cycles (2 to 20) before, three words twice and the load once in 19, in 23 cycles of run.
* tb/check_reads.py judges the read data, DOUT glitches and PRED against the window average.
* It prints core_uw (periphery and cell array), predictor_uw (the generator's own rail, which the gates-alone
* bench measured before) and their sum, power_uw.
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
.include stimulus/power.inc
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2

xdut CLK RST_N RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ NSEL0 NSEL1 NSEL2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7
+ vdd vddc vddp 0 annpred_rails

* output loads
.include stimulus/output_loads.inc

* Latches that the reset cycle does not set start from a defined state, held through the operating point: the
* output latches at DOUT = 0 and the data latches (open only in a write) at DL = 0, by .ic lines in the stimulus
* include from the case's dout and data_latch (doc/failures/bench-output-latch-operating-point.rst).

.tran 0.1n {(cycles+0.3)*tclk}

* energy of each rail over cycles 3 to 18
.meas tran q_core integ i(vcore) from={3*tclk} to={19*tclk}
.meas tran q_cell integ i(vcell) from={3*tclk} to={19*tclk}
.meas tran q_logic integ i(vlogic) from={3*tclk} to={19*tclk}
.meas tran core_uw param='-(q_core + q_cell) * vdd / (16 * tclk) * 1e6'
.meas tran predictor_uw param='-q_logic * vdd / (16 * tclk) * 1e6'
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
wrdata power.dat v(clk)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
quit
.endc
.end
