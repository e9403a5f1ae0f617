* predictor_power: the predictor generator's gate netlist alone, taking the power bench's read stream
* The gates (build/predictor/predictor.sp, typed out from rtl/predictor.sv) run on their own supply vddp, loaded as
* in the macro (predictor_dut.inc). RST_N, RE, WE, NSEL and DOUT come through sg13g2_buf_2 from a bench supply:
* the power bench's 20 reads at N = 4, DOUT showing each read's word tdout after its rising edge, as the macro's
* output latches would. It prints the power of vddp over the same 19 cycles as the power bench (2 to 20), and its energy a
* cycle; PRED7 must stay high (PRED = 128) through the stream, whose window average is 128.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/predbuf.sp
.include ../build/predictor/predictor.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p
* clock pin to DOUT of the macro, from the access bench at 0.9 V tt (2.8 ns), rounded up
.param tdout=3n

vlogic vddp 0 {vdd}
vbench vbench 0 {vdd}
.include predictor_power_stimulus.inc
.include predictor_dut.inc

.save i(vlogic) v(pred7)
.tran 0.1n {(cycles+0.3)*tclk}

* energy of the predictor's rail over cycles 2 to 20, as in the power bench
.meas tran q_logic integ i(vlogic) from={2*tclk} to={21*tclk}
.meas tran predictor_uw param='-q_logic * vdd / (19 * tclk) * 1e6'
.meas tran energy_pj param='-q_logic * vdd / 19 * 1e12'
.meas tran pred7_min min v(pred7) from={2*tclk} to={21*tclk}
.meas tran pred_held param='pred7_min > vdd/2 ? 1 : 0'
.end
