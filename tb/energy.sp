* energy: read energy at 100% and at 0% correct prediction, 0.9 V
* The core alone, with PRED held at 0x5A by the bench through sg13g2_buf_2 and every input through sg13g2_buf_2
* from a bench supply. Rows 0 to 2 hold the pred word and rows 3 to 5 its complement, as the cells' initial states
* (.ic, held through the operating point); the bench reads them (cycles 0 to 5). The energy is the charge that the
* core's own supplies (periphery and cell array) deliver over two reads of each kind, each window holding two
* evaluations and two bitline recharges (in the low phase after each read) of its kind.
* tb/measure/check_reads.py (--held-pred) judges every read's 16 DOUT bits and counts reads whose DOUT moves more than once.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/core.sp

.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p

* supplies
vcore vdd 0 {vdd}
vcell vddc 0 {vdd}
vbench vbench 0 {vdd}

* inputs
.include stimulus/energy.inc
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2
vstim_p_high stim_p_high 0 {vdd}
vstim_p_low stim_p_low 0 0
xbuf_p0 P0 stim_p_low vbench 0 sg13g2_buf_2
xbuf_p1 P1 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p2 P2 stim_p_low vbench 0 sg13g2_buf_2
xbuf_p3 P3 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p4 P4 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p5 P5 stim_p_low vbench 0 sg13g2_buf_2
xbuf_p6 P6 stim_p_high vbench 0 sg13g2_buf_2
xbuf_p7 P7 stim_p_low vbench 0 sg13g2_buf_2

* the core, its array and its output loads
.include core_dut.inc

* The output latches start at DOUT = 0 and the data latches (open only in a write) at DL = 0: .ic lines in the
* stimulus include, from the case's dout and data_latch.

* The run ends just past the last cycle's rising edge, before which check_reads samples the last read's DOUT.
* The print step, which ngspice also takes as the largest time step. doc/simulation-accuracy.rst gives this bench's
* figures at it against a reference at half of it and reltol 1e-5 (make accuracy; --at tstep=50p there).
.param tstep=0.1n
* reltol 1e-3 over signoff's 1e-4: the energy bench's figures agree with the reference within their tolerance at
* it, in 71% of the CPU time (doc/simulation-accuracy.rst). The control block sets it, since an option
* takes no parameter, so that a run given --at reltol=X takes X.
.param reltol=1e-3
.csparam reltol_run={reltol}
.tran {tstep} {(cycles-0.4)*tclk}

* charge over the reads of rows 1 and 2 (100%, cycles 1 and 2) and 4 and 5 (0%, cycles 4 and 5)
.meas tran q_core_100 integ i(vcore) from={1*tclk} to={3*tclk}
.meas tran q_cell_100 integ i(vcell) from={1*tclk} to={3*tclk}
.meas tran q_core_0 integ i(vcore) from={4*tclk} to={6*tclk}
.meas tran q_cell_0 integ i(vcell) from={4*tclk} to={6*tclk}

.meas tran energy_100_pj param='-(q_core_100 + q_cell_100) * vdd / 2 * 1e12'
.meas tran energy_0_pj param='-(q_core_0 + q_cell_0) * vdd / 2 * 1e12'
.meas tran ratio param='energy_100_pj / energy_0_pj'
.meas tran fixed_pj param='energy_100_pj'
.meas tran per_column_fj param='(energy_0_pj - energy_100_pj) / 16 * 1e3'

.control
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vcore) i(vcell)
option reltol=$&reltol_run
run
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
quit
.endc
.end
