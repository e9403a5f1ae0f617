* predictor_gates: the predictor generator's gate netlist alone, on a piece of the image case's reads
* The image bench runs the predictor's RTL through d_cosim; the predictor_gates benches run its gates on the image
* case's reads in five pieces, each from a reset (tests/cases/predictor_gates_r0.case to _r14.case, 5 to 7 cycles),
* so that no piece is a long run at the end of CI. tb/run_reads.py runs this deck with BENCH the piece's bench
* name. The gates are loaded as in the macro (predictor_dut.inc). RST_N, RE, WE and NSEL come through sg13g2_buf_2
* from a bench supply at the stated hold time after each rising edge, and DOUT shows each read's word tdout after
* its rising edge. It writes CLK, DOUT and PRED to predictor_gates.dat, where tb/measure/check_reads.py compares
* PRED before each rising edge with the window average (pred_errors).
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
.include stimulus/BENCH.inc
.include predictor_dut.inc

* The operating point goes straight to gmin stepping: plain Newton iterations do not converge on this circuit,
* and skipping them saved a quarter of leakage_core's time at ff (289 s to 220 s) with the same figures.
.option noopiter

* The run ends just past the last cycle's rising edge, before which check_reads takes the last PRED; the last
* read's DOUT is due 0.9 period after its edge, two cycles before.
.tran 0.1n {(cycles-0.4)*tclk}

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
