* power_predictor: the generator's part of a power bench (run by tb/run_power.py)
* The flow's routed netlist with its wire on its own supply vddp, loaded as in the macro (predictor_dut.inc): RST_N,
* RE, WE and NSEL through sg13g2_buf_2 from a bench supply, and each DOUT bit replayed from the core deck's own
* waveform through an sg13g2_inv_1, about the output latch's inverter, on the bench supply (BENCH_dout.inc, written
* by tb/run_power.py). The energy of vddp is taken over the same cycles as the core's.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/predbuf.sp
.include ../build/predictor/predictor.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p

vlogic vddp 0 {vdd}
vbench vbench 0 {vdd}
.include stimulus/BENCH_predictor.inc
.include BENCH_dout.inc
.include predictor_dut.inc

* The operating point goes straight to gmin stepping: plain Newton iterations do not converge on this circuit,
* and skipping them saved a quarter of leakage_core's time at ff (289 s to 220 s) with the same figures.
.option noopiter
* The print step, which ngspice also takes as the largest time step. doc/simulation-accuracy.rst gives this bench's
* figures at it against a reference at half of it and reltol 1e-5 (make accuracy; --at tstep=50p there).
.param tstep=0.1n
* tb/run_power.py writes reltol 1e-3 before this line for the power bench (its RELTOL); power_n0 keeps
* signoff's 1e-4, since its generator deck stops on a time step too small at 1e-3
.tran {tstep} {(cycles+0.45)*tclk}

.meas tran q_logic integ i(vlogic) from={3*tclk} to={cycles*tclk}
.meas tran predictor_uw param='-q_logic * vdd / ((cycles - 3) * tclk) * 1e6'

.control
save v(clk)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
+ i(vlogic)
run
set wr_singlescale
set wr_vecnames
wrdata power_predictor.dat v(clk)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
quit
.endc
.end
