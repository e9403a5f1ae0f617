* energy: read energy at 100% and at 0% correct prediction, 0.9 V
* The core alone, with PRED held at 0x5A by the bench through sg13g2_buf_2 and every input through sg13g2_buf_2
* from a bench supply. Rows 0 to 3 hold the pred word and rows 4 to 7 its complement, as the cells' initial states
* (.ic, held through the operating point); the bench reads them (cycles 0 to 7). The energy is the charge that the
* core's own supplies (periphery and cell array) deliver over three reads of each kind, each window holding three
* evaluations and three bitline recharges (in the low phase after each read) of its kind.
* tb/check_reads.py (--held-pred) judges every read's 16 DOUT bits and counts reads whose DOUT moves more than once.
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

xdut CLK RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ P0 P1 P2 P3 P4 P5 P6 P7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ vdd vddc 0 annpred_core

* output loads
.include stimulus/core_loads.inc

* Latches that no cycle of the run opens start from a defined state, held through the operating point: the
* output latches at DOUT = 0 (latchb high), the data latches (open only in a write) at DL = 0 (qb high).
* Left alone, the operating point can put a latch at its balanced point (doc/failures/bench-output-latch-operating-point.rst).
.ic v(xdut.xsense0.latch)=0 v(xdut.xsense0.latchb)={vdd}
.ic v(xdut.xsense1.latch)=0 v(xdut.xsense1.latchb)={vdd}
.ic v(xdut.xsense2.latch)=0 v(xdut.xsense2.latchb)={vdd}
.ic v(xdut.xsense3.latch)=0 v(xdut.xsense3.latchb)={vdd}
.ic v(xdut.xsense4.latch)=0 v(xdut.xsense4.latchb)={vdd}
.ic v(xdut.xsense5.latch)=0 v(xdut.xsense5.latchb)={vdd}
.ic v(xdut.xsense6.latch)=0 v(xdut.xsense6.latchb)={vdd}
.ic v(xdut.xsense7.latch)=0 v(xdut.xsense7.latchb)={vdd}
.ic v(xdut.xsense8.latch)=0 v(xdut.xsense8.latchb)={vdd}
.ic v(xdut.xsense9.latch)=0 v(xdut.xsense9.latchb)={vdd}
.ic v(xdut.xsense10.latch)=0 v(xdut.xsense10.latchb)={vdd}
.ic v(xdut.xsense11.latch)=0 v(xdut.xsense11.latchb)={vdd}
.ic v(xdut.xsense12.latch)=0 v(xdut.xsense12.latchb)={vdd}
.ic v(xdut.xsense13.latch)=0 v(xdut.xsense13.latchb)={vdd}
.ic v(xdut.xsense14.latch)=0 v(xdut.xsense14.latchb)={vdd}
.ic v(xdut.xsense15.latch)=0 v(xdut.xsense15.latchb)={vdd}
.ic v(xdut.xdata.xld0.x)=0 v(xdut.xdata.dl0b)={vdd}
.ic v(xdut.xdata.xld1.x)=0 v(xdut.xdata.dl1b)={vdd}
.ic v(xdut.xdata.xld2.x)=0 v(xdut.xdata.dl2b)={vdd}
.ic v(xdut.xdata.xld3.x)=0 v(xdut.xdata.dl3b)={vdd}
.ic v(xdut.xdata.xld4.x)=0 v(xdut.xdata.dl4b)={vdd}
.ic v(xdut.xdata.xld5.x)=0 v(xdut.xdata.dl5b)={vdd}
.ic v(xdut.xdata.xld6.x)=0 v(xdut.xdata.dl6b)={vdd}
.ic v(xdut.xdata.xld7.x)=0 v(xdut.xdata.dl7b)={vdd}
.ic v(xdut.xdata.xld8.x)=0 v(xdut.xdata.dl8b)={vdd}
.ic v(xdut.xdata.xld9.x)=0 v(xdut.xdata.dl9b)={vdd}
.ic v(xdut.xdata.xld10.x)=0 v(xdut.xdata.dl10b)={vdd}
.ic v(xdut.xdata.xld11.x)=0 v(xdut.xdata.dl11b)={vdd}
.ic v(xdut.xdata.xld12.x)=0 v(xdut.xdata.dl12b)={vdd}
.ic v(xdut.xdata.xld13.x)=0 v(xdut.xdata.dl13b)={vdd}
.ic v(xdut.xdata.xld14.x)=0 v(xdut.xdata.dl14b)={vdd}
.ic v(xdut.xdata.xld15.x)=0 v(xdut.xdata.dl15b)={vdd}

* The run ends just past the last cycle's rising edge, before which check_reads samples the last read's DOUT.
.tran 0.1n {(cycles-0.4)*tclk}

* charge over the reads of rows 1 to 3 (100%, cycles 1 to 3) and 5 to 7 (0%, cycles 5 to 7)
.meas tran q_core_100 integ i(vcore) from={1*tclk} to={4*tclk}
.meas tran q_cell_100 integ i(vcell) from={1*tclk} to={4*tclk}
.meas tran q_core_0 integ i(vcore) from={5*tclk} to={8*tclk}
.meas tran q_cell_0 integ i(vcell) from={5*tclk} to={8*tclk}

.meas tran energy_100_pj param='-(q_core_100 + q_cell_100) * vdd / 3 * 1e12'
.meas tran energy_0_pj param='-(q_core_0 + q_cell_0) * vdd / 3 * 1e12'
.meas tran ratio param='energy_100_pj / energy_0_pj'
.meas tran fixed_pj param='energy_100_pj'
.meas tran per_column_fj param='(energy_0_pj - energy_100_pj) / 16 * 1e3'

.control
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vcore) i(vcell)
run
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
quit
.endc
.end
