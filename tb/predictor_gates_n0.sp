* predictor_gates_n0: the predictor generator's gate netlist alone, taking the image case's last ten reads
* The image bench runs the predictor's RTL through d_cosim; the two predictor_gates decks run its gates on the
* image case's reads, split in two halves that run side by side: rows 0 to 7 at N = 1 after one write
* (tests/cases/predictor_gates_n1.case, 12 cycles), and rows 6 and 7 at N = 1, then 8 to 15 at N = 0
* (predictor_gates_n0.case, 13 cycles), loaded as in the macro (predictor_dut.inc; the run is predictor_gates_run.inc).
* RST_N, RE, WE and NSEL come through sg13g2_buf_2 from a bench supply at the stated hold time after each rising
* edge, and DOUT shows each read's word tdout after its rising edge. It writes CLK, DOUT and PRED to
* predictor_gates.dat, where tb/measure/check_reads.py compares PRED before each rising edge with the window
* average (pred_errors).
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
.include stimulus/predictor_gates_n0.inc
.include predictor_dut.inc
.include predictor_gates_run.inc
.end
