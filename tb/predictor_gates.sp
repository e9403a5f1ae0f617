* predictor_gates: the predictor generator's gate netlist alone, taking the image bench's reads
* The image bench runs the predictor's RTL through d_cosim; this deck runs its gates on the image case's reads at
* N = 1 and N = 0 (so PRED moves), after one write (tests/cases/predictor_gates.case: 20 cycles, where the whole
* image case takes 35), loaded as in the macro (predictor_dut.inc). RST_N, RE, WE
* and NSEL come through sg13g2_buf_2 from a bench supply at the stated hold time after each rising edge, and DOUT
* shows each read's word tdout after its rising edge. It writes CLK, DOUT and PRED to predictor_gates.dat, where
* tb/measure/check_reads.py compares PRED before each rising edge with the window average (pred_errors).
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/predbuf.sp
.include ../build/predictor/predictor.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p
* clock pin to DOUT of the macro at the slowest corner, rounded up (the access bench gives the real figure)
.param tdout='0.4*tclk'

vlogic vddp 0 {vdd}
vbench vbench 0 {vdd}
.include stimulus/predictor_gates.inc
.include predictor_dut.inc

.tran 0.1n {(cycles+0.3)*tclk}

.control
save v(clk)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
run
set wr_singlescale
set wr_vecnames
wrdata predictor_gates.dat v(clk)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
quit
.endc
.end
