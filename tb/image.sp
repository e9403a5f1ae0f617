* image: a 16-row image written and read back through the core, with the predictor generator acting
* The predictor runs as its RTL through d_cosim, because the gate-level netlist made one run take far longer than
* the CPU budget allows; its outputs reach the pred line buffers and the PRED pins through sg13g2_buf_2, and the
* power bench keeps the gate netlist. Every input goes through sg13g2_buf_2 from a bench supply and is held for
* exactly the stated hold time after each rising edge; each DOUT and PRED drives an sg13g2_inv_1 and 5 fF.
* tb/check_reads.py counts wrong reads, reads with more than one DOUT transition and PRED values other than the
* window average, and takes the time from a read wordline falling to a pred line moving.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/core.sp

* clock: 100 MHz from 1.08 V up, 50 MHz below
.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p

* supplies
vcore vdd 0 {vdd}
vcell vddc 0 {vdd}
vbench vbench 0 {vdd}

* inputs
.include stimulus/image.inc
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2

xcore CLK RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ vdd vddc 0 annpred_core

* predictor RTL
* One threshold at half supply: a band between in_low and in_high gives an unknown value while an edge crosses it,
* and the RTL took both 0 to x and x to 1 as rising edges, clocking its flip-flops twice.
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model predictor_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/predictor_cosim.vvp"]
asample [CLK RST_N RE WE NSEL0 NSEL1 NSEL2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15]
+ [d_clk d_rst_n d_re d_we d_nsel0 d_nsel1 d_nsel2
+ d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7
+ d_dout8 d_dout9 d_dout10 d_dout11 d_dout12 d_dout13 d_dout14 d_dout15] to_digital
apredictor [d_clk d_rst_n d_re d_we d_nsel0 d_nsel1 d_nsel2
+ d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7
+ d_dout8 d_dout9 d_dout10 d_dout11 d_dout12 d_dout13 d_dout14 d_dout15]
+ [d_pred0 d_pred1 d_pred2 d_pred3 d_pred4 d_pred5 d_pred6 d_pred7] predictor_rtl
adrive [d_pred0 d_pred1 d_pred2 d_pred3 d_pred4 d_pred5 d_pred6 d_pred7]
+ [rtl_pred0 rtl_pred1 rtl_pred2 rtl_pred3 rtl_pred4 rtl_pred5 rtl_pred6 rtl_pred7] to_analog
xbuf_pred0 PRED0 rtl_pred0 vdd 0 sg13g2_buf_2
xbuf_pred1 PRED1 rtl_pred1 vdd 0 sg13g2_buf_2
xbuf_pred2 PRED2 rtl_pred2 vdd 0 sg13g2_buf_2
xbuf_pred3 PRED3 rtl_pred3 vdd 0 sg13g2_buf_2
xbuf_pred4 PRED4 rtl_pred4 vdd 0 sg13g2_buf_2
xbuf_pred5 PRED5 rtl_pred5 vdd 0 sg13g2_buf_2
xbuf_pred6 PRED6 rtl_pred6 vdd 0 sg13g2_buf_2
xbuf_pred7 PRED7 rtl_pred7 vdd 0 sg13g2_buf_2

* output loads
.include stimulus/output_loads.inc

* Output latches start holding DOUT = 0 (latchb high drives DOUT low), and the data latches DL = 0: .ic lines in
* the stimulus include, from the case's dout and data_latch. Without a state the operating point at ss
* put every output latch at its balanced point (latch = latchb = 0.44 V, DOUT at 0.83 V), and bits 7 and 15
* resolved only in the first write cycle, after the pred lines had moved, which counted as a glitch. In silicon
* the latch resolves at power-up; DOUT is undefined until the first read.

* The run ends just past the last cycle's rising edge, before which check_reads takes the last PRED.
.tran 0.1n {(cycles-0.4)*tclk}

.control
* With an XSPICE device in the circuit ngspice lowers trtol from its default of 7 to 1 for the whole circuit,
* which made a run at tt take over 30 minutes; xtrtol keeps the default that every other bench uses.
set xtrtol=7
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
+ v(xcore.rwl0) v(xcore.rwl1) v(xcore.rwl2) v(xcore.rwl3) v(xcore.rwl4) v(xcore.rwl5) v(xcore.rwl6) v(xcore.rwl7) v(xcore.rwl8) v(xcore.rwl9) v(xcore.rwl10) v(xcore.rwl11) v(xcore.rwl12) v(xcore.rwl13) v(xcore.rwl14) v(xcore.rwl15)
+ v(xcore.pl0) v(xcore.pl1) v(xcore.pl2) v(xcore.pl3) v(xcore.pl4) v(xcore.pl5) v(xcore.pl6) v(xcore.pl7) v(xcore.pl8) v(xcore.pl9) v(xcore.pl10) v(xcore.pl11) v(xcore.pl12) v(xcore.pl13) v(xcore.pl14) v(xcore.pl15)
run
set wr_singlescale
set wr_vecnames
wrdata image.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
+ v(xcore.rwl0) v(xcore.rwl1) v(xcore.rwl2) v(xcore.rwl3) v(xcore.rwl4) v(xcore.rwl5) v(xcore.rwl6) v(xcore.rwl7) v(xcore.rwl8) v(xcore.rwl9) v(xcore.rwl10) v(xcore.rwl11) v(xcore.rwl12) v(xcore.rwl13) v(xcore.rwl14) v(xcore.rwl15)
+ v(xcore.pl0) v(xcore.pl1) v(xcore.pl2) v(xcore.pl3) v(xcore.pl4) v(xcore.pl5) v(xcore.pl6) v(xcore.pl7) v(xcore.pl8) v(xcore.pl9) v(xcore.pl10) v(xcore.pl11) v(xcore.pl12) v(xcore.pl13) v(xcore.pl14) v(xcore.pl15)
quit
.endc
.end
