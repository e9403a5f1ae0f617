* image: a 16-row image written and read back through the whole macro, predictor gates included
* It drives every input through sg13g2_buf_2 from a bench supply, with inputs held for exactly the stated hold
* time after each rising edge, and loads each DOUT and PRED with an sg13g2_inv_1 and 5 fF. It saves the clock,
* DOUT, PRED, the read wordlines and the pred lines; tb/check_reads.py counts wrong reads, reads with more than
* one DOUT transition, PRED values other than the window average, and the time from a read wordline falling to
* a pred line moving.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/annpred.sp

* clock: 100 MHz from 1.08 V up, 50 MHz below
.param tclk='vdd < 1.08 ? 20n : 10n'
.param thold=0.5n
.param tedge=50p

* supplies
vmacro vdd 0 {vdd}
vbench vbench 0 {vdd}

* inputs
.include image_stimulus.inc
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2

xdut CLK RST_N RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ NSEL0 NSEL1 NSEL2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7
+ vdd 0 annpred

* output loads
.include output_loads.inc

.option interp
.tran 25p {(cycles+0.3)*tclk}

.control
save v(clk)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
run
set wr_singlescale
set wr_vecnames
wrdata image.dat v(clk)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(pred0) v(pred1) v(pred2) v(pred3) v(pred4) v(pred5) v(pred6) v(pred7)
.endc
.end
